Records
=======

Written by ``tools/records.py --collect`` from the runs of ``make records``. Curves and
intercepts come from the model fitted at each corner to the extracted macro;
the transistor points and two-tone runs at tt are runs of the extracted macro. The CSV
files behind the plots stay in the run folders under build/.

Model at every corner, RF -40 dBm and LO -10 dBm unless stated
--------------------------------------------------------------

============== ========= ======================= ===================== ================ ========== ============================
corner         gain (dB) gain at -20 dBm LO (dB) gain at 0 dBm LO (dB) input P1dB (dBm) IIP3 (dBm) IIP3 at -30 dBm a tone (dBm)
============== ========= ======================= ===================== ================ ========== ============================
tt             15.68     11.48                   16.32                 -23.00           -13.52     -13.74
ss             18.33     13.25                   19.25                 -24.61           -14.72     -15.67
ff             12.72     6.97                    13.94                 -21.97           -12.82     -12.80
ss_hot         12.36     7.09                    13.37                 -21.52           -11.92     -12.08
ff_hot_reshigh 14.37     9.21                    15.33                 -21.48           -12.27     -12.25
============== ========= ======================= ===================== ================ ========== ============================

Model gain (dB) against LO power, RF -40 dBm
--------------------------------------------

============== ===== ===== ===== ====== ==============
LO power (dBm) tt    ss    ff    ss_hot ff_hot_reshigh
============== ===== ===== ===== ====== ==============
-20            11.48 13.25 6.97  7.09   9.21
-18            12.78 14.72 8.54  8.58   10.69
-16            13.85 15.97 9.93  9.87   11.96
-14            14.68 17.00 11.10 10.94  13.00
-12            15.28 17.77 12.03 11.76  13.80
-10            15.68 18.33 12.72 12.36  14.37
-8             15.95 18.71 13.20 12.77  14.76
-6             16.12 18.95 13.53 13.04  15.02
-4             16.22 19.10 13.73 13.21  15.18
-2             16.28 19.20 13.86 13.31  15.27
0              16.32 19.25 13.94 13.37  15.33
============== ===== ===== ===== ====== ==============

Transistor points at tt, extracted macro
----------------------------------------

========== ================ ===========================
point      transistors (dB) model less transistors (dB)
========== ================ ===========================
LO -20 dBm 10.75            0.73
LO 0 dBm   16.52            -0.20
RF -30 dBm 15.84            -0.33
RF -20 dBm 14.37            -0.64
========== ================ ===========================

Third-order intercept at tt, two tones 1 MHz apart
--------------------------------------------------

============== ================= ===========
tone power     transistors (dBm) model (dBm)
============== ================= ===========
-30 dBm a tone -12.89            -13.74
-40 dBm a tone -12.63            -13.52
============== ================= ===========

Third-order intercept at tt against tone spacing, -40 dBm a tone
----------------------------------------------------------------

============= ================= =========== =========================== ===========
spacing (MHz) transistors (dBm) model (dBm) model less transistors (dB) within 1 dB
============= ================= =========== =========================== ===========
1             -12.63            -13.52      -0.89                       yes
3             -12.91            -13.13      -0.22                       yes
6             -12.71            -12.19      +0.52                       yes
============= ================= =========== =========================== ===========
