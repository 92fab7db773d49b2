Driver edge codes
=================

How the edge is set
-------------------

The driver's main stage is five legs of 3.2 mA whose collectors share the pads, with 50 ohm of rppd
back-termination from each pad to vcc. Each leg has its own pair of emitter followers and its own CML
pre-driver (1.6 mA into about 185 ohm). The five pre-driver outputs are joined in a chain by 550 ohm
rppd segments, one chain for each side, with an 18 fF cap_cmim from every node to vcc. Node, leg and
enable share one index, so ``en[k]`` biases pre-driver k, which drives node k, which drives leg k.

A pre-driver that is biased on drives its node directly. One that is biased off has its tail switch
open and its two load switches (sg13_hv PMOS, gates from a small level shifter at vcc level) open as
well, so its node is driven only along the line from its neighbours and its leg switches later. The
edge at the pad is the sum of five current steps spread over time. With ``10001``, for example, legs 0
and 4 switch first, legs 1 and 3 follow, and leg 2 in the middle of the line comes last.

The load switches matter. An off pre-driver whose loads stayed on the line would divide the drive of
its neighbours down, and a leg two segments away would no longer steer its whole tail. A 50 kohm
bleeder from each node to vcc keeps an open node defined while vdd is down, and it costs the farthest
off node of a code about 3% of its swing.

Codes are written ``en[4]`` first, in the order of the Verilog literal ``5'bxxxxx`` in
``rtl/lane_ctrl.sv``. The line is symmetric, so a code and its mirror image give the same edge (the
table below shows ``01011`` and ``11010`` alike). A code is usable only if every off leg lies within two
segments of an on pre-driver.

Stored codes
------------

======== ======= ========= ================================
Rate     Code    Off legs  20-80% edge at tt (schematic)
======== ======= ========= ================================
10 Gb/s  01011   2, 4      29 ps, 0.29 UI
5 Gb/s   10001   1, 2, 3   59 ps, 0.29 UI
======== ======= ========= ================================

We aimed both codes at 0.30 UI at tt. The slow corner at 105 C moves the edge up by about 25% and the
fast corner down by about 20%, so a tt edge a little under 0.30 UI keeps both ends inside 0.2 to
0.4 UI with about 0.03 UI to spare at each. Other codes near the aim were ``01110`` (0.33 UI at 10 Gb/s) and
``00100`` (0.45 UI at 5 Gb/s, too slow, and its end legs reach only 99.0% within a 5 Gb/s bit at tt).

Results at the corners
----------------------

The figures below come from the driver bench (``benches/driver.py``) on the schematic, run through
``signoff sim`` at the four points of the lane configuration with the stored codes. The load is the
channel model of ``channel/channel.sp`` with its receiver, and the duty detector sits on the pads as
in the lane. A 50 ohm bench source takes the place of ``cml_mux2``. Edges are in UI of each code's
own rate.

============ ======== ======== ======== ======== ======== ======== ========== ==========
Corner       Rise 10G Fall 10G Swing    Rise 5G  Fall 5G  Swing    leg_switch Least leg
             (UI)     (UI)     10G      (UI)     (UI)     5G       (%)        input (mV)
                               (mVppd)                    (mVppd)
============ ======== ======== ======== ======== ======== ======== ========== ==========
tt, 27 C     0.292    0.292    855      0.294    0.292    840      99.80      239
ss, 105 C    0.369    0.370    873      0.362    0.361    859      99.17      242
ss, -20 C    0.333    0.334    848      0.341    0.338    833      99.83      228
ff, -20 C    0.234    0.235    841      0.241    0.239    826      99.94      229
============ ======== ======== ======== ======== ======== ======== ========== ==========

The detector costs 3 to 5 mVppd of swing and leaves the edges where they were without it (0.369
and 0.371 UI at ss, 105 C). The swing rises at ss because the back-termination rppd is about
10% higher there. The driver itself draws 27 to 30 mA of vcc depending on the code and corner, and
nothing of vdd but the 100 uA reference. The bench's rails now carry the detector as well.

The 10 Gb/s fall at ss, 105 C is 0.370 UI, so the code keeps 0.030 UI to the limit there and
0.034 UI at ff. No code lies between ``01101`` (25.7 ps at tt) and ``01011`` (29.0 ps), and
``01101`` would scale to about 0.21 UI at ff, so ``01011`` stays the better balance of the two ends.

Through cml_mux2 and clock_buffer
---------------------------------

With ``DRIVER_FRONT=1`` the bench feeds the driver from ``cml_mux2`` and ``clock_buffer`` instead, as
in the lane, with a 50/50 c5g and the even and odd bits from CML bench sources through 50 ohm (duty
code 0). The bench's cells must then include both blocks. The run starts with four periods of
``1010`` so that the operating point has the pad at its crossing, and the transitions are located
from the pad's own crossings. It costs 196 to 274 CPU s a point against 127 to 145 behind the bench
source, and gives the figures below.

================ ======== ======== ======== ======== ======== ======== ========== ==========
Point, feed      Rise 10G Fall 10G Swing    Rise 5G  Fall 5G  Swing    leg_switch Least leg
                 (UI)     (UI)     10G      (UI)     (UI)     5G       (%)        input (mV)
                                   (mVppd)                    (mVppd)
================ ======== ======== ======== ======== ======== ======== ========== ==========
tt, 27 C, bench  0.292    0.292    855      0.294    0.292    840      99.80      239
tt, 27 C, front  0.296    0.296    857      0.291    0.292    840      99.80      238
ss, 105 C, bench 0.369    0.370    873      0.362    0.361    859      99.17      242
ss, 105 C, front 0.368    0.369    876      0.352    0.353    859      99.22      244
ss, -20 C, bench 0.333    0.334    848      0.341    0.338    833      99.83      228
ss, -20 C, front 0.331    0.333    851      0.331    0.332    833      99.84      229
ff, -20 C, bench 0.234    0.235    841      0.241    0.239    826      99.94      229
ff, -20 C, front 0.238    0.239    840      0.242    0.240    823      99.94      228
================ ======== ======== ======== ======== ======== ======== ========== ==========

The 10 Gb/s edge moves by at most 0.004 UI, and the 5 Gb/s edge comes out up to 2 ps faster at ss
behind the mux.

Measurement
-----------

The bench sends ``0000 1111`` four times at the code's rate, with 25 ps edges from the source, and
skips the first 8 bits. Swing and the 20-80% times of the pad differential come from ``tools/edge.py``.
At each data transition the first leg whose collector currents cross marks the start of the bit at the
pad. One UI later the bench reads each leg's share of its tail on the new side and the differential at
its pair's bases. ``leg_switch_pct`` is the least share over legs, transitions and both codes, and each
leg's least share and input are printed as well. Note that the leg currents are read by device name
(``xqa`` and ``xqb`` of each ``driver_leg``), so an extracted netlist must keep those names.

Newton's first step sends the npn13G2 self-heating to NaN on this deck ("temperature limiting function
received NaN"), even from nodesets at the solution, so the operating point comes from a 100 ns
pseudo-transient that starts from nodesets on the references and inputs. A log that carries the NaN
line fails the bench.

The bench runs only through ``signoff sim``, which supplies the corner. ``make driver RATE=5G
EN=10101 CORNER=ss`` runs one rate with another code, and without ``EN`` the bench reads the stored
codes through ``tools/codes.py``. The make target passes its settings as ``DRIVER_RATE`` and
``DRIVER_EN``, and ``DRIVER_FRONT=1`` selects the front end.

Sweep of every code
-------------------

``make codes`` runs all 32 codes at tt on the schematic, with the channel as the load, at the 5 Gb/s
pattern. The table predates the detector on the pads. The edge in ps holds for either rate. The share
and the input are read 100 ps (one 10 Gb/s UI) and 200 ps (one 5 Gb/s UI) after the first leg
crosses, and each is the least over legs and transitions. A negative input means a leg had not yet
crossed. The rule column tells whether every off leg lies within two segments of an on pre-driver.
With ``00000`` every node floats on its bleeders, so that row shows only that the code is useless.

====== ===== ======= ======= ======= ======= ======= ======= =======
Code   Rule  Rise    Fall    Swing   Share   Input   Share   Input
             (ps)    (ps)    (mVppd) 100 ps  100 ps  200 ps  200 ps
                                     (%)     (mV)    (%)     (mV)
====== ===== ======= ======= ======= ======= ======= ======= =======
00000  no    275.8   321.2   276     5.1     -127    9.4     -104
00001  no    218.5   216.4   831     0.9     -182    35.9    -29
00010  no    139.9   138.9   844     8.1     -113    77.3    69
00011  no    142.1   140.7   844     10.6    -101    82.8    86
00100  yes   90.7    90.4    846     58.4    23      99.0    189
00101  yes   73.0    72.4    843     67.8    46      99.6    218
00110  yes   69.7    69.1    844     73.3    60      99.7    224
00111  yes   70.8    70.2    842     73.9    61      99.7    226
01000  no    139.9   138.9   844     8.1     -113    77.3    69
01001  yes   41.9    41.6    844     99.6    218     100.0   296
01010  yes   36.3    36.0    844     99.8    236     100.0   301
01011  yes   29.0    28.8    843     99.8    237     100.0   303
01100  yes   69.7    69.1    844     73.3    60      99.7    224
01101  yes   25.7    25.6    843     99.9    253     100.0   305
01110  yes   33.4    33.2    843     99.9    253     100.0   305
01111  yes   18.7    18.5    842     99.9    255     100.0   305
10000  no    218.5   216.4   831     0.9     -182    35.9    -29
10001  yes   58.9    58.4    844     96.0    147     99.9    272
10010  yes   41.9    41.6    844     99.6    218     100.0   296
10011  yes   34.1    33.9    843     99.9    248     100.0   304
10100  yes   73.0    72.4    843     67.8    46      99.6    218
10101  yes   21.3    21.1    843     100.0   292     100.0   308
10110  yes   25.7    25.6    843     99.9    253     100.0   305
10111  yes   15.6    15.6    843     100.0   298     100.0   308
11000  no    142.1   140.7   844     10.6    -101    82.8    86
11001  yes   34.1    33.9    843     99.9    248     100.0   304
11010  yes   29.0    28.8    843     99.8    237     100.0   303
11011  yes   15.5    15.5    843     100.0   299     100.0   308
11100  yes   70.8    70.2    842     73.9    61      99.7    226
11101  yes   15.6    15.6    843     100.0   298     100.0   308
11110  yes   18.7    18.5    842     99.9    255     100.0   305
11111  yes   11.4    11.4    842     100.0   307     100.0   308
====== ===== ======= ======= ======= ======= ======= ======= =======
