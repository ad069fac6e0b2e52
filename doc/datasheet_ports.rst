.. Written by tools/datasheet.py from the runs of ``make ports``.

.. list-table::
   :header-rows: 1

   * - port
     - corner
     - series (ohm)
     - parallel
   * - RF input, rfp to rfn, 2.4 GHz
     - tt
     - 80.7 - j397.5
     - 2040 ohm with 160.2 fF
   * - RF input, rfp to rfn, 2.4 GHz
     - ss
     - 77.3 - j390.1
     - 2047 ohm with 163.6 fF
   * - RF input, rfp to rfn, 2.4 GHz
     - ff
     - 81.3 - j404.1
     - 2090 ohm with 157.7 fF
   * - RF input, rfp to rfn, 2.4 GHz
     - ss_hot
     - 87.7 - j410.2
     - 2007 ohm with 154.6 fF
   * - RF input, rfp to rfn, 2.4 GHz
     - ff_hot_reshigh
     - 74.6 - j400.4
     - 2223 ohm with 160.1 fF
   * - LO input, lop to lon, 2.39 GHz
     - tt
     - 25.9 - j437.0
     - 7409 ohm with 151.9 fF
   * - LO input, lop to lon, 2.39 GHz
     - ss
     - 40.3 - j393.7
     - 3882 ohm with 167.4 fF
   * - LO input, lop to lon, 2.39 GHz
     - ff
     - 20.2 - j451.4
     - 1.012e+04 ohm with 147.2 fF
   * - LO input, lop to lon, 2.39 GHz
     - ss_hot
     - 34.2 - j435.1
     - 5566 ohm with 152.1 fF
   * - LO input, lop to lon, 2.39 GHz
     - ff_hot_reshigh
     - 16.5 - j442.6
     - 1.186e+04 ohm with 150.2 fF
   * - IF output, ifp to ifn, 10 MHz
     - tt
     - 375.3 + j3.7
     - 375.4 ohm with -413.6 fF
   * - IF output, ifp to ifn, 10 MHz
     - ss
     - 308.1 + j3.4
     - 308.2 ohm with -567.6 fF
   * - IF output, ifp to ifn, 10 MHz
     - ff
     - 426.0 + j3.6
     - 426.1 ohm with -314.8 fF
   * - IF output, ifp to ifn, 10 MHz
     - ss_hot
     - 420.5 + j3.4
     - 420.6 ohm with -306.6 fF
   * - IF output, ifp to ifn, 10 MHz
     - ff_hot_reshigh
     - 428.4 + j4.9
     - 428.5 ohm with -421.7 fF
