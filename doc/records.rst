Records
=======

Written by ``tools/records.py --collect`` from the runs of ``make records``. Curves and
intercepts come from the model fitted at each corner to the extracted core within fm_top;
the transistor points at tt are runs of the extracted core. The CSV files behind the plots
stay in the run folders under build/.

Model at every corner, RF -40 dBm and LO -10 dBm unless stated
--------------------------------------------------------------

============== ========= ======================= ===================== ================ ========== ============================
corner         gain (dB) gain at -20 dBm LO (dB) gain at 0 dBm LO (dB) input P1dB (dBm) IIP3 (dBm) IIP3 at -30 dBm a tone (dBm)
============== ========= ======================= ===================== ================ ========== ============================
tt             15.79     11.59                   16.43                 -22.96           -13.49     -13.71
ss             18.45     13.37                   19.37                 -24.58           -14.70     -15.65
ff             12.82     7.07                    14.04                 -21.94           -12.79     -12.77
ss_hot         12.47     7.21                    13.49                 -21.51           -11.91     -12.07
ff_hot_reshigh 14.56     9.40                    15.51                 -21.44           -12.23     -12.21
============== ========= ======================= ===================== ================ ========== ============================

Model gain (dB) against LO power, RF -40 dBm
--------------------------------------------

============== ===== ===== ===== ====== ==============
LO power (dBm) tt    ss    ff    ss_hot ff_hot_reshigh
============== ===== ===== ===== ====== ==============
-20            11.59 13.37 7.07  7.21   9.40
-18            12.89 14.83 8.64  8.70   10.88
-16            13.96 16.09 10.03 9.99   12.15
-14            14.78 17.11 11.20 11.05  13.19
-12            15.38 17.89 12.12 11.87  13.99
-10            15.79 18.45 12.82 12.47  14.56
-8             16.05 18.82 13.30 12.88  14.95
-6             16.22 19.07 13.62 13.15  15.20
-4             16.33 19.22 13.83 13.32  15.36
-2             16.39 19.32 13.96 13.43  15.46
0              16.43 19.37 14.04 13.49  15.51
============== ===== ===== ===== ====== ==============

Transistor points at tt, extracted core
---------------------------------------

========== ================ ===========================
point      transistors (dB) model less transistors (dB)
========== ================ ===========================
LO -20 dBm 10.77            0.82
LO 0 dBm   16.49            -0.06
RF -30 dBm 15.83            -0.21
RF -20 dBm 14.36            -0.50
========== ================ ===========================

Third-order intercept at tt, two tones 1 MHz apart
--------------------------------------------------

============== ================================= ===========
tone power     transistors, extracted core (dBm) model (dBm)
============== ================================= ===========
-30 dBm a tone -12.90                            -13.71
-40 dBm a tone -12.64                            -13.49
============== ================================= ===========
