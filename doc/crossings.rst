Crossed corners
===============

The five locked corners pair each transistor extreme with both passive extremes, but never cross
NMOS against PMOS, and never run the slow corner at high supply or the fast one at low supply. Each
block's shortest benches were therefore run once, outside CI, at every crossing that the
specification's ranges allow: sf and fs at 1.62 V and 1.98 V, at -40 C and 85 C, ss at 1.98 V and
-40 C, and ff at 1.62 V and 85 C, each with the passives typical, low and high. These are design runs
of ``design/crossings.toml``, on the schematic amplifier, with ``signoff sim design/crossings.toml
BENCH --samples 0``.

Amplifier, bias and vcm
-----------------------

"Before" is the first circuit (the amplifier as one flat cell with its loop breaks, before the
headroom fix, headroom and vcm benches only). The other columns are the circuit as it is now. Headroom
is the least drain-source margin above saturation over every conducting transistor of the amplifier
and the bias (headroom bench, codes 0 and 8). The three loop columns are phase margins (vcm_loop,
cmfb and stability benches, the least over their codes), and start-up is the settling time of the
slowest of the three starts (startup bench).

===============  ========  ===============  ================  ========  =========  ========  ====  ============  ========
Crossing         Passives  Headroom before  vcm_shift before  Headroom  vcm_shift  vcm loop  cmfb  Differential  Start-up
                           mV               mV                mV        mV         deg       deg   deg           us
===============  ========  ===============  ================  ========  =========  ========  ====  ============  ========
sf 1.62 V -40 C  typ       75               0.7               76        0.48       58.8      69.3  79.2          1.17
sf 1.62 V -40 C  low       74               0.8               75        0.63       53.3      66.8  78.0          1.10
sf 1.62 V -40 C  high      76               0.5               76        0.52       63.9      71.7  80.4          1.24
sf 1.62 V 85 C   typ       115              0.8               111       1.05       53.2      70.0  80.8          1.15
sf 1.62 V 85 C   low       153              1.1               151       0.70       48.4      67.5  80.2          1.09
sf 1.62 V 85 C   high      78               0.7               74        1.30       57.6      72.6  81.5          1.22
sf 1.98 V -40 C  typ       234              0.6               228       0.47       59.7      68.9  78.0          1.17
sf 1.98 V -40 C  low       272              0.7               266       0.65       54.0      66.4  76.6          1.09
sf 1.98 V -40 C  high      198              0.5               192       0.46       65.0      71.3  79.3          1.26
sf 1.98 V 85 C   typ       103              0.7               100       0.80       53.9      70.0  78.9          1.18
sf 1.98 V 85 C   low       145              1.0               141       0.65       49.0      67.4  78.0          1.11
sf 1.98 V 85 C   high      64               0.6               60        1.09       58.4      72.8  79.6          1.27
fs 1.62 V -40 C  typ       141              1.2               226       0.60       59.4      70.1  83.5          1.27
fs 1.62 V -40 C  low       139              1.4               226       0.72       54.4      67.9  83.0          1.21
fs 1.62 V -40 C  high      143              1.0               225       0.67       64.0      72.3  84.1          1.35
fs 1.62 V 85 C   typ       -111             17.3              61        2.40       56.7      71.5  93.7          1.47
fs 1.62 V 85 C   low       -112             19.8              62        2.18       52.8      69.6  94.7          1.41
fs 1.62 V 85 C   high      -110             15.6              60        2.20       60.3      73.4  93.3          1.55
fs 1.98 V -40 C  typ       257              0.7               293       0.51       60.1      69.9  80.9          1.28
fs 1.98 V -40 C  low       254              0.8               331       0.65       55.0      67.7  80.0          1.21
fs 1.98 V -40 C  high      258              0.6               258       0.53       64.8      72.1  81.8          1.37
fs 1.98 V 85 C   typ       -12              3.8               165       1.29       55.4      70.4  84.1          1.50
fs 1.98 V 85 C   low       -13              4.6               189       1.03       51.0      68.4  83.9          1.44
fs 1.98 V 85 C   high      -10              3.3               127       1.41       59.4      72.5  84.5          1.59
ss 1.98 V -40 C  typ       293              0.6               287       0.46       59.4      68.5  78.2          1.17
ss 1.98 V -40 C  low       331              0.7               325       0.63       54.0      66.0  76.9          1.09
ss 1.98 V -40 C  high      258              0.5               252       0.46       64.5      70.9  79.4          1.27
ff 1.62 V 85 C   typ       -19              3.9               117       1.51       54.6      71.3  86.6          1.36
ff 1.62 V 85 C   low       -11              4.6               154       1.07       50.1      69.1  86.7          1.32
ff 1.62 V 85 C   high      -28              3.4               79        1.58       58.7      73.7  86.7          1.42
===============  ========  ===============  ================  ========  =========  ========  ====  ============  ========

The first circuit failed at three crossings, each on the cmfb pair, and at fs, 1.62 V, 85 C also on
vcm (rows C1 to C3 of the design review). After the headroom fix (doc/failures.rst, "Amplifier
headroom at crossed corners") the amplifier, bias and vcm work at every crossing, and the least
headroom is 60 mV.
The vcm loop has the least margin to spare, 48.4 deg at sf, 1.62 V, 85 C with low passives. The three
crossings that failed are kept as rows of the project's own in ``signoff/bilrot_crossed.toml``, which
CI runs on the extracted amplifier.

Quadrature network and DACs
---------------------------

The phase bench trims each die at 27 C and 1.8 V and then runs the 32-code .ac at the crossing, with
the two neighbouring trim codes as well (phase bench, design runs, schematic amplifier, the network and
trim as they are now).

===============  ========  =========  ========  =========  ===========  =========
Crossing         Passives  Trim code  Position  rms error  Gain spread  Trim loss
                                                deg        dB           deg
===============  ========  =========  ========  =========  ===========  =========
sf 1.62 V -40 C  typ       6          6.19      0.96       0.82         0.34
sf 1.62 V -40 C  low       13         13.19     0.92       0.81         0.32
sf 1.62 V -40 C  high      1          1.48      1.33       0.94         0.73
sf 1.62 V 85 C   typ       6          6.19      0.70       0.53         0.00
sf 1.62 V 85 C   low       13         13.19     0.73       0.53         0.06
sf 1.62 V 85 C   high      1          1.48      0.60       0.65         0.00
sf 1.98 V -40 C  typ       6          6.19      0.97       0.80         0.35
sf 1.98 V -40 C  low       13         13.19     0.93       0.79         0.34
sf 1.98 V -40 C  high      1          1.48      1.34       0.93         0.75
sf 1.98 V 85 C   typ       6          6.19      0.69       0.51         0.00
sf 1.98 V 85 C   low       13         13.19     0.72       0.51         0.05
sf 1.98 V 85 C   high      1          1.48      0.60       0.63         0.00
fs 1.62 V -40 C  typ       6          6.22      0.94       0.85         0.31
fs 1.62 V -40 C  low       13         13.25     0.90       0.85         0.30
fs 1.62 V -40 C  high      2          1.50      0.60       0.62         0.00
fs 1.62 V 85 C   typ       6          6.22      0.75       0.61         0.00
fs 1.62 V 85 C   low       13         13.25     0.80       0.62         0.12
fs 1.62 V 85 C   high      2          1.50      1.32       0.79         0.70
fs 1.98 V -40 C  typ       6          6.22      0.95       0.83         0.33
fs 1.98 V -40 C  low       13         13.25     0.91       0.82         0.31
fs 1.98 V -40 C  high      2          1.50      0.59       0.60         0.00
fs 1.98 V 85 C   typ       6          6.22      0.72       0.55         0.00
fs 1.98 V 85 C   low       13         13.25     0.75       0.55         0.08
fs 1.98 V 85 C   high      2          1.50      1.29       0.75         0.69
ss 1.98 V -40 C  typ       6          6.37      1.09       0.86         0.50
ss 1.98 V -40 C  low       13         13.43     1.05       0.85         0.44
ss 1.98 V -40 C  high      2          1.63      0.61       0.63         0.00
ff 1.62 V 85 C   typ       6          6.04      0.82       0.58         0.09
ff 1.62 V 85 C   low       13         13.00     0.87       0.59         0.25
ff 1.62 V 85 C   high      1          1.36      0.61       0.64         0.00
===============  ========  =========  ========  =========  ===========  =========

The network and both DACs work at every crossing. The worst rms error is 1.34 deg and the worst gain
spread 0.94 dB, against 2.5 deg and 1.2 dB, and every position lies between 1.36 and 13.43, at least
one code inside both ends of the range. The trim loss exceeds the project's 0.15 deg at 15 of the 30
crossings, by up to 0.75 deg, for the reason given in doc/failures.rst ("Trim loss at the hot and
cold corners"). No crossing needed a row of its own for these blocks.

These crossing runs were made while each resistor of the network was one long unit. The network's
resistors are now short units with about half the temperature drift; the crossings were not run
again after that change.
