Design notes
============

These notes keep the reasons behind sizes that a reader would not expect, and
every design failure met so far with its cause and fix. Figures come from
schematic simulations in ngspice 45 with the installed sky130A models, gmin and
abstol at 1e-15, unless a note says otherwise.

Bitcell leakage and the pull-up channel
---------------------------------------

A DC run of one bitcell (bitlines at vdd, wordline low, rail source at 0 and at
300 mV) gave these currents into the rail with a 0.35 um pull-up:

======  ======  ==========  ===========  =====
Corner  Temp    Idle (pA)   Sleep (pA)   Ratio
======  ======  ==========  ===========  =====
tt      25 C    1.62        0.158        0.10
tt      70 C    4.18        0.383        0.09
fs      70 C    3.65        1.58         0.43
sf      70 C    22.2        1.98         0.09
ss      70 C    2.70        0.131        0.05
======  ======  ==========  ===========  =====

At fs and 70 C the pull-up's current dominates and the footer-side rail barely
reduces it, so the ratio was 0.43 against the 0.25 limit. A 0.5 um pull-up cuts
the pull-up's current about fourfold there, and the same cell then draws less
in sleep at 300 mV than the rail source can measure (the net current changes
sign). Longer channels gained nothing more. The nfet is the opposite case: in
this kit a longer nfet channel lowers the threshold, and a 0.5 um device leaks
about a thousand times more than a 0.15 um one, so the pull-down, access
device, footer and bank all stay at 0.15 um.

Diode bank and equation (3)
---------------------------

Equation (3) of the SBVR reference (A new circuit technique for reduced leakage
current in Deep Submicron CMOS technologies, section 4) divides by VGND minus
the diode's threshold. At a 300 mV rail that difference is negative in this
kit, because the diode runs well below threshold, so the printed form gives a
negative W/L. The balance it expresses is still the right one: the bank's
current equals the array's leakage at the target rail. The bank is therefore
sized with the diode string written in weak inversion,

    I = I0 (W/L) exp(VGND / (2 n kT/q))

for a string of two diodes, each carrying half the rail. A DC sweep of one bank
unit (two nfet_01v8 of 4/0.15 and an on select switch, tt, 25 C) gave 9.1 pA
at 300 mV, growing 1.9 times every 50 mV, so 2 n kT/q is 78 mV (n = 1.52) and
I0 is 7.3 fA for W/L of 26.7. A single diode would carry about 20 pA at 300 mV
at minimum width, already as much as the whole sleeping array, which is why
the units are strings.

Narrow devices have a much higher threshold in this kit. A 0.42 um string
carries only 0.12 pA at 300 mV, 76 times less than the 4 um unit for 9.5 times
less width. The first bank's base string (0.84 um) used this to stay weaker
than 1/30 of the full bank, which made its strength depend on process and left
the trim without range, so the bank below replaces it.

Bank range at both supplies
---------------------------

The array's sleep leakage grows about twelvefold from 1.62 to 1.98 V at
25 C through DIBL, while a bank unit's current does not depend on the
supply, so the trim must cover both supplies at every process corner. DC
sweeps of one bitcell, the footer and one bank unit against a forced rail
(ngspice, sky130A models, 25 C) gave the bank strength that holds the
rail at 300 mV, in units of the 4 um string of the first plan:

=========  =======  =======
Corner      1.62 V   1.98 V
=========  =======  =======
tt           0.50      6.1
ss           0.67     15.8
ff           0.78      2.9
sf           1.12      3.5
fs           0.68     16.9
=========  =======  =======

The bank must therefore span about 35 to 1 in strength, and the plan's
bank (a base of one 4 um unit and weights of 4, 8 and 16 units) read
263 mV at code 0 at tt and 1.62 V in the trim bench, 13 mV from the
window's edge. Narrower units spread far more over process (a 1 um
string carries 0.13 pA at ss and 4.1 pA at ff at 300 mV, against 3.1 and
22 pA for 4 um), so the unit stays wide and the base becomes one unit of
3.2 um diodes with weights of 3, 6 and 12 units, 22 units in all. The
3.2 um width puts the base near 300 mV at the leakiest 1.62 V corner. Solving
the array's leakage against the bank's current from the same sweeps
predicted every point trimmed within 31 mV of the window's edges, with
adjacent codes at most 70 mV apart.

The trim bench on the schematic then gave, at 25 C:

=========  =================  =================  ==========
Corner      1.62 V (code)      1.98 V (code)      Step max
=========  =================  =================  ==========
tt          278.9 mV (0)       291.5 mV (3)       66.0 mV
ss          304.7 mV (0)       319.9 mV (7)       62.9 mV
ff          286.9 mV (0)       286.2 mV (1)       67.5 mV
sf          310.0 mV (0)       304.3 mV (1)       67.5 mV
fs          290.2 mV (0)       305.8 mV (7)       64.0 mV
=========  =================  =================  ==========

The nominal code, used before trim, is code 1, which put the untrimmed
rail between 218 and 400 mV over the ten points. The 1.62 V points all
trim to code 0, so code 0 is also the worst code for retention at the
low supply.

Drawn core
----------

The column and the sleep block are drawn by layout/column.py and
layout/sleep.py with the kit's logic rules, both from the layers and
devices of layout/devices.py, and signoff/core.toml checks
both (KLayout's and Magic's DRC, LVS, capacitance extraction and one row
of each block alone at tt, ss and ff).

=======  ================  =============  ==================
Block    Size              Devices (LVS)  Wiring (extracted)
=======  ================  =============  ==================
column   8.00 x 73.57 um   134            146.5 fF
sleep    33.35 x 24.60 um  88             208.3 fF
=======  ================  =============  ==================

The column stacks 16 bitcells at a 2.92 um pitch, mirrored in pairs that
share their vgnd and vdd rails, with the precharge at the top and the
write driver, sense amplifier, output latch and output inverter at the
bottom. The wordlines and the control lines run in metal1 from edge to
edge, so abutted columns form the array's lines, and bl and blb run in
metal2. Each bitline carries about 10.8 fF of wiring and each column
about 23 fF of vgnd rail, so the array's vgnd mesh is about 0.37 pF. The
sense amplifier's pairs (xnla and xnlb, xpla and xplb, xpisa and xpisb)
are mirrored about the column's centre line, and the extracted wiring on
its two sense nodes is 2.62 and 2.59 fF. The data inverter of the write
driver sits beside xpla with no mirror image beside xplb, which breaks
the amplifier's surroundings but not its own devices or wiring.

Twenty-two bank units and two spare positions do not fit one row within
the block's 40 um, so the bank is three rows of identical units in one
orientation, each row with a dummy unit at both ends and the base next to
the first dummy. The 17 by 24 um kick capacitor lies over the bank and reaches
past its rows above and below. The
footer is two fingers of 3.36 um with every source and drain contacted.

Footer size
    The footer's W/L of 45 (6.72/0.15 in all) comes from the ground-shift
    equation with q = 1.05 over the 16 read paths of one row.

Footer fingers
    Every single-finger width from 1.68 to 6.72 um simulates at all five
    process corners, but the nf= form fails the model check (nf=4, 6 and 8
    everywhere, nf=2 and 3 at ff), and Magic extracts each drawn finger as
    a device of its own. At tt and 25 C the drawn footer and one 6.72 um
    device compare as follows (sleep_block deck, extracted against
    schematic):

    =====================  ===================  ===================
    Footer                  On-resistance        Off-current
                            (vgnd 50 mV)         (vgnd 300 mV)
    =====================  ===================  ===================
    one 6.72 um device      116.4 ohm            0.088 pA
    two 3.36 um fingers     117.6 ohm            0.638 pA
    =====================  ===================  ===================

    The 3.36 um fingers fall in another model bin and leak about seven
    times more (31.8 pA against 1.4 pA at ff and 70 C, about 15% of the
    code 0 bank current there). The schematic now writes the footer as the
    same two devices, so that schematic and extracted runs agree.

Footer resistance with wire resistance
    With parasitics = "rc" the footer read 211 ohm at tt, because Magic
    lumps each long contact column into one resistor of about 100 ohm, and
    the ss operating point did not converge. The blocks are extracted with
    capacitance only, as the project's conventions ask.

Read timing from a replica bitline
----------------------------------

A read's wordline ends from a replica of the read path in the timing block.
The replica wordline is driven from the rows' own wl_en, after its buffer,
through a copy of a row's NAND4 and inv_8 driver, and carries a drawn
wordline's load (cells/replica_row.sp): the 32 access gates of sixteen
columns, sixteen of them the replica's discharge cells and sixteen held
with vdd on both sides as a stored 1 holds them, and the wordline wire of
sixteen extracted columns, 1.91 fF each. The replica bitline
(cells/replica_bitline.sp) carries a drawn bitline's load: sixteen cells'
junctions, the precharge, equalizer, isolation and write-driver junctions
held off, and the 10.6 fF of wire that the extracted column gives each
bitline. Its only other load is the detector, one inv_1, whose output an
inv_2 buffers onto the kill line at the sixteen rows' NAND4 drivers. The
replica wordline therefore rises with the selected row at every corner and
can never lead it. A write's wordline still ends at the falling clock edge,
because the replica only runs in reads.

The sense enable follows the kill line by two buffers and then holds itself
until the phase ends. By then the wordline has fallen and the latch's own
nodes, which trail the bitlines through the isolation pfets, have caught up
with the frozen split. The isolation line rises with the sense enable and
stays high until the precharge is on again, and it is high through every
write.

Number of discharge cells
    The bitline falls at about 3.5 V/ns at tt on a strong cell, and the
    detector, the kill line, the NAND4 and the driver take about 0.45 ns
    from the replica's trip to the wordline's fall, so the split is set by
    that latency and k moves it little. Every k was judged by the far
    wordline's peak at sf, 1.62 V, 0 C, where fast nfets discharge the
    replica while slow pfets raise the wordline, and by the widest bitline
    split at tt, which the supply current pays for. Runs of read_access
    (``signoff sim`` at one corner on the kit's plain cell netlists, on the
    working tree after 15517f5 with only the replica's cells changed), far
    cell 4 sigma weak, extracted column:

    ==  =========================  =========================
    k   tt, 25 C: split, latch     sf, 0 C: peak, split
    ==  =========================  =========================
    2                               1652.8 mV, 1578.2 mV
    4   1551.5 mV, 838.8 mV        1645.6 mV, 1560.0 mV
    8   1490.3 mV, 824.7 mV
    16  1441.7 mV, 810.1 mV        1636.3 mV, 1533.1 mV
    ==  =========================  =========================

    Every k lets the far wordline reach the full supply before it falls.
    Sixteen cells, the whole replica bitline, give the least split and so
    the least read energy, and need no dummy access gates on the replica
    bitline's own cells, so the replica has the fewest devices. k is 16.
    At ss, 70 C, ff, 70 C, fs, 70 C and sf, 70 C the far wordline with
    k = 16 peaked at 1655, 1998, 1662 and 1634 mV, every one above 100% of
    its supply.

Kill buffer
    An inv_8 in place of an inv_4 on the kill line slowed the kill,
    because the inv_1 detector then drives a gate twice as large: the split
    at tt with k = 8 grew from 1490 to 1558 mV. The kill line now carries
    the rows' NAND4_1 inputs, about 40 fF, and an inv_2 drives it. An inv_4
    there gave the same split at tt, 70 C (1453 against 1458 mV) and 0.8 uA
    more supply current at tt (``signoff sim`` of read_access and active on
    the working tree).

The read_access bench reads the far row with the access devices of its cell
in column 15 made 4 sigma weak (delvto of 222 mV, from the kit's 55.4 mV
sigma for a 0.42 by 0.15 um nfet). When se crosses 0.3 V, below the tail's
threshold at every corner, it prints the widest bitline split over the 16
columns and the weak column's signed latch split, positive toward the
stored data, and it prints the far wordline's peak and the lowest bitline
over both reads. Breakpoints 20 ps apart from 1.2 to 4.0 ns after the far
read's clock edge keep every time step across that se edge at 20 ps or
less, and the bench refuses the split figures when the step there is
longer. A read whose wordline never reaches half the supply, or that leaves
an output bit on its old value, counts 20 ns of access time, a whole cycle,
so that a broken read path gives a figure. The other macro benches place
breakpoints 0.4 ns apart over the same window of every read, where the
latch resolves, and none at the sense enable's fall, where nothing
resolves.

Read margins
------------

The weak column's latch split, with the far cell 4 sigma weak, must reach
74.8 mV, the worst sample of make sense-offset (24.8 mV at fs and 0 C) plus
50 mV, at every lock corner at 0 and 70 C, and the far wordline must reach
90% of its supply before the replica ends it. ``make read-margins JOBS=3``
ran read_access at the five lock corners at both temperatures on the
working tree before the CI run of this build (extracted column and sleep
block and extracted kit cells, one ngspice run a point):

======  =====  ======  ==========  =========  =========  ========  ========
Corner  Temp   Access  Wordline    Bitline    Latch      Lowest    se at
                       peak        split      split      bitline   0.3 V
======  =====  ======  ==========  =========  =========  ========  ========
tt      0 C    1.32    1804.8 mV   1624.9 mV  837.4 mV   149.5 mV  2.189 ns
tt      70 C   1.29    1809.0 mV   1461.8 mV  846.8 mV   279.7 mV  2.180 ns
ss      0 C    2.15    1628.1 mV   1510.1 mV  692.0 mV   94.1 mV   3.516 ns
ss      70 C   2.04    1633.7 mV   1359.8 mV  749.8 mV   243.8 mV  3.431 ns
ff      0 C    0.92    1979.4 mV   1705.5 mV  940.0 mV   204.1 mV  1.599 ns
ff      70 C   0.94    1981.9 mV   1552.8 mV  920.9 mV   323.4 mV  1.662 ns
sf      0 C    1.88    1622.7 mV   1572.8 mV  649.3 mV   26.8 mV   2.875 ns
sf      70 C   1.70    1618.3 mV   1496.4 mV  703.3 mV   91.2 mV   2.687 ns
fs      0 C    1.55    1643.7 mV   1304.6 mV  778.6 mV   303.5 mV  2.727 ns
fs      70 C   1.53    1640.4 mV   1101.9 mV  776.0 mV   479.5 mV  2.735 ns
======  =====  ======  ==========  =========  =========  ========  ========

Access is in ns, from the far wordline's rise to the last output bit, and se
at 0.3 V is timed from the far read's clock edge. Every read was correct,
every wordline reached its full supply, and the smallest latch split,
649.3 mV at sf and 0 C, holds the 74.8 mV with 574 mV to spare, so no point
misses. The sense enable crossed 0.3 V between 1.60 and 3.52 ns, inside the
breakpoint window of 1.2 to 4.0 ns, and the step across it was at most
10.2 ps. At tt the far wordline rose 1.42 ns after the clock edge, the kill
line fell 0.21 ns later and the wordline 0.29 to 0.31 ns after that, through
the row's NAND4 and inv_8.

The latch split was checked against the far read's waveform of two of these
runs (values.csv of read_access, every time point from 2 ns before the edge
to 10 ns after). At ss, 70 C, se crossed 0.3 V at 3.431 ns in a step of
10.2 ps. The latch's nodes then stood at 0.891 V (sa) and 1.641 V (sab), so
749.8 mV toward the stored 0, as printed, and 0.1 ns earlier, with se still
low, they stood at 0.870 and 1.615 V, so the figure is the frozen input and
not regeneration. 0.3 ns later sa had fallen to 68 mV, and dout15 ended at
0 V. At fs, 70 C, se crossed 0.3 V at 2.735 ns in a step of 8.8 ps, with
sa at 0.865 V and sab at 1.641 V, and sa fell to 17 mV 0.3 ns later. At ss,
70 C sa sits 183 mV above bl15, which it trails through the isolation pfet.

Supply current by block
-----------------------

The active bench feeds each block from its own zero-volt source on vdd
(kaoret/supplies.py): the array with its sixteen columns, the sleep block,
timing with its replica, the decoder, the controller and the test path. The
blocks must sum to the macro's supply current within 1%, or the bench
refuses to print. The energy of a write and of a read is the charge drawn
from vdd between one rising clock edge and the next, times vdd, averaged
over the 16 writes and 16 reads. Each of the 16 words is written with its
own value and then read back, with din at 0 during reads.

Every kit cell that the benches simulate is the kit's own cell layout,
extracted by Magic, so its devices carry their drain and source junctions
and the cell its own wiring (scripts/kit_views.py and cells/kit_cells.toml),
and each net of the controller carries an estimated wire load of 0.7 fF and
0.9 fF for each cell pin that it reaches. That estimate is a fit to the
routed controller's nets as OpenRCX extracts them in the flow bench: 1.6 fF
for one load, 3.5 fF for two, 4.0 fF for four and 6.2 fF for seven, in the
mean. The kit's plain netlists of the same cells carry neither, and a
deck that simulates any kit cell without junction areas now stops.

Magic also extracts the coupling between a cell's nets, and with it in the
macro ngspice needed about 34 Newton iterations a time point against 5.5
with the plain cells. 100 ns of the active deck at tt took 512 s against 42 s, and
the active bench ran past its 50 minutes. Neither a lower abstol or gmin, nor
device bypass off, a tighter trtol, the trapezoidal rule or a 0.1 ns step
limit brought it back, while the junctions alone and the capacitance to the
rails alone ran as fast as the plain cells. scripts/kit_views.py therefore
ties each capacitor between two signal nets to VGND at both ends, so each
net keeps the whole of its wiring, and this view runs as fast as the plain
cells. It misses the doubled charge of two coupled nets that switch in
opposite directions. Over the same 100 ns it read 154.6 uA against 159.6 uA
with the coupling (the controller 42.7 against 46.6 uA), 3.1% less, on the
build before the cut. On the build that this note describes, 200 ns of the
coupled view stopped at 35 ns with a time step too small at a flip-flop's
node between its stacked reset devices, so no coupled figure exists for it,
and the supply current carries about 3% of uncertainty from the view.

`signoff sim signoff/kaoret.toml active --corner tt` on the working tree
gave, on each view and build:

==========  ===========  ===========  ===========
Block       Plain cells  Extracted    This build
==========  ===========  ===========  ===========
columns     54.88 uA     56.70 uA     55.99 uA
timing      51.82 uA     57.78 uA     49.72 uA
controller  20.13 uA     37.79 uA     32.23 uA
decoder     8.05 uA      9.83 uA      8.46 uA
total       134.88 uA    162.12 uA    146.41 uA
==========  ===========  ===========  ===========

The first column is the CI run of 2645a02 on the kit's plain netlists, the
second the same build on the extracted kit cells, and the third the build
that this note describes, with the controller's wire loads. The CI run of
ba831bd, with the sense-enable breakpoints of 1.2 to 4.0 ns, read 146.11 uA (the
columns 55.24, timing 50.37, the controller 32.23 and the decoder
8.26 uA, a write 4.90 pJ and a read 5.62 pJ). A write costs
4.90 pJ and a read 5.64 pJ in the third. Per flip-flop the controller drew
about 1.05 uA for each one that its clock runs every cycle, whatever its
data, and about 1.1 uA for each data-in register, whose clock runs on
writes alone while its master latch follows the din bus. Its sequencer had
seven such flip-flops (a one-hot state, ready, footer_en and kick). It now
keeps a Gray-coded state of two flip-flops on a clock gate that runs only
while a sleep is requested or under way, and ready, footer_en and kick are
each one kit gate of the state, which one step of the sequence never
glitches, because each step flips one bit. In timing, the wl_en buffer
drove 17 NAND4_2 inputs every cycle and the kill line 16 every read, and the
row NANDs are now NAND4_1 (5.7 uA less at tt, 152.91 against 147.21 uA with
everything else the same). The wl_en and write-enable buffers are buf_4
rather than buf_8.

The extracted kit cells slow the timing path. At ss, 1.62 V, 0 C the sense
enable crossed 0.3 V 3.56 ns after the clock edge, against 2.65 ns on the
plain cells, and the read's bitlines swing further before the wordline
falls (the widest split at tt, 70 C is 1.46 V against 1.32 V). The
sense-enable breakpoints now span 1.2 to 4.0 ns after each read's edge.

Sleep current by device class
-----------------------------

retention_current splits the sleep current at 70 C by device class, from the
yield model's block runs at the rail that the array settled at: one
schematic cell in each state with each half on its own supply source and
the bitlines on their own sources, and one bank unit on and off and the off
footer between a rail source and a vssa source. Each class therefore counts
everything that its sources deliver, so the pull-up class holds the off
pull-up's channel and the junction between its drain and the n-well, which
the device probes of earlier runs left out. The junction class is what the
cells' channels send toward the rail beyond the cells' net current into it,
returned to the substrate through the pull-downs' source junctions. At
1.98 V, where the ratio is highest, the CI run of commit e856ad0
(retention_current on the extracted column and sleep block, 70 C, after the
trim at 25 C) printed:

======  ====  ======  =========  =======  ========  ========  =======  ========  ========  =====
Corner  Code  Rail    Pull-down  Access   Pull-up   Junction  Footer   Bank      Measured  Ratio
======  ====  ======  =========  =======  ========  ========  =======  ========  ========  =====
ss      7     175 mV  100.5 pA   30.0 pA  162.6 pA  136.4 pA  2.93 pA  121.8 pA  129.0 pA  0.196
tt      2     202 mV  192.6 pA   30.4 pA  110.2 pA  136.8 pA  8.68 pA  150.1 pA  160.3 pA  0.151
fs      7     151 mV  66.0 pA    30.1 pA  165.4 pA  135.7 pA  2.87 pA  90.7 pA   97.6 pA   0.216
======  ====  ======  =========  =======  ========  ========  =======  ========  ========  =====

The cell classes are 128 cells in each state, the footer and bank columns
are their shares in vssa, and the measured column is the array's current in
vssa, which the footer and bank columns match within 6%. With the n-well
junction counted, the pull-ups carry the largest share of the cells'
leakage at ss and fs at 1.98 V (162.6 and 165.4 pA against 100.5 and
66.0 pA of pull-down), and fs at 1.98 V has the highest ratio of the ten
points, 0.216 against 0.25. The footer-side rail does not reduce either the
pull-up's channel current or its junction current, since both flow from
vdd into the low node. A virtual-supply header for the bitcells, with the
n-well on the virtual supply, would act on both, and it is the first place
to look if the ratio must fall further. The CI run of f4e888e, which
probed the pull-up's channel alone, had put its share at 2% at ss and 42% at
fs.

Sleeping macro's current by device
----------------------------------

With standard-threshold pfets in its periphery the sleeping macro drew
most of its current in the columns' vdd. The sleep_split bench of
records/sleep_current.toml (``make sleep-current``, on 4316e40, with the
kit's plain cell netlists) finds the devices. It solves one extracted column alone in its sleep state at the
settled code 0 rail (332, 228 and 330 mV), with every line that the timing
block holds asleep held low through a kit buffer (pre_n, se, iso, we_en and
every wordline, as a run of the sleeping timing block confirmed), the
checkerboard in its cells and dout low, and a zero-volt source on every
terminal of every device, so that the device currents add up to the port's.
The extracted devices are found by their gate, bulk and diffusion nets. One
column, in pA, with din 0 and din 1:

============================  ===========  =============  ===============
Devices                       tt, 25 C     tt, 70 C       ff, 70 C
============================  ===========  =============  ===============
sense inverters' pfets        422          4937           41540
dout buffer's pfet (1.68 um)  340          4227           46040
output latch's pfets          25           440            3920
data inverter's pfet          0.03 / 211   0.7 / 2469     6 / 20770
precharge                     0.84         16.4           64
cells                         0.68         12.2           28.4
column from vdd               789 / 1000   9634 / 12102   91602 / 112364
sixteen columns (nA)          12.6 / 16.0  154 / 194      1466 / 1798
============================  ===========  =============  ===============

Every device that carries it is a standard-threshold pfet_01v8 off with the
full supply across it: the sense inverters, whose inputs sa and sab both sit
at vdd between reads, the dout buffer and the output latch on the side that
holds 0, and the data inverter whenever din_q is 1. Such a pfet leaks about
250 pA/um at tt, 25 C, 2.9 nA/um at tt, 70 C and 25 nA/um at ff, 70 C. The
paths from the precharged bitlines to vss that a periphery header would not
cut carry little: the sense amplifier's tail 0.64, 9.9 and 40.6 pA (the
latch's nfets on, the isolation pfets open) and the write driver's stack
0.16, 2.9 and 18 pA, about 1 nA for sixteen columns at ff.

The timing block alone, with its inputs as the controller holds them asleep
and its kit cells extracted, draws 92.4 pA at tt, 25 C and 1759 pA at ff,
70 C (sleep_split on the working tree before the CI run of this build; its
tt, 70 C point did not converge, Records outside CI). The drivers that must
stay on through sleep (the footer gate's and the kick line's) take 14.6 and
270 pA of it, and the access path the rest. The kit's cells use
high-threshold pfets, so the timing block, the decoder and the controller
stay within a few nA at ff.

The header_finger deck of the same record gives one pfet_01v8_hvt finger's
off-current with its gate, source and n-well at vdd and its drain at 0 V or
0.3 V. Per um of width at tt, 25 C, tt, 70 C and ff, 70 C with the drain at
0 V, 0.42/0.15 um fingers leak 5.4, 5.9 and 27 pA, 5/0.15 um fingers 0.19,
0.44 and 2.6 pA, and 5/0.35 um fingers 0.039, 0.12 and 0.21 pA. The n-well's
share (gate-induced drain leakage and the junction) is over 90% at
L = 0.35 um. A finger of 0.42 to 0.84 um leaks 1.5 to 2.3 pA at tt, 25 C,
not the tens of pA that the review's estimate gave, and the leakage does
rise with temperature. A header would use 5 um fingers at L = 0.35 um, about 42 pA at
ff and 8 pA at tt, 25 C for 200 um.

The column's pfets that hold the supply across them asleep are now
pfet_01v8_hvt: the sense inverters', the set and reset gates' (which share
the inverters' drawn row and implant), the output latch's, the dout
buffer's and the data inverter's. An hvt pfet drove 0.73 to 0.77 of a
standard one at ss, 1.62 V, 70 C, so the dout buffer's pfet grew from 1.68
to 2.24 um. The precharge, equalizer, isolation and latch pfets carry the
read's speed and see no voltage across them asleep, so they stay standard.
One hvtp stripe covers the sense-inverter and output-latch rows, a second
the dout buffer and an island the data inverter, and the column is 74.13 um
tall. sleep_split on the redrawn column (working tree after 4316e40) gave one
column, in pA, with din 0 and din 1:

=========  ==================  =================  ================================
Corner     dout 0              dout 1             Largest parts (dout 0)
=========  ==================  =================  ================================
tt, 25 C   10.35 / 11.79       9.33 / 10.78       output latch 4.64, inverters 2.94
ff, 70 C   198.7 / 218.5       207.0 / 226.7      precharge 63.8, inverters 52.1
=========  ==================  =================  ================================

The precharge's share at ff is the bitlines' leakage that feeds the tail and
the write driver's stacks. The dout 1 case ran from a copy of the deck with
the output latch's guesses swapped.

The macro_sleep bench reads the whole macro asleep from its settled state:
an operating point with the cells' high nodes and each controller
flip-flop's slave node held by .ic (a guide on the flip-flop's Q alone
leaves its latch to resolve by itself), the rail guided to the settled code
0 value, then the holds released for 10 us and the currents averaged over
the last 9 us. The operating point alone read about 1% low, because a node
held by .ic drops out of the current balance, and a 5 ns average read 11%
high from the integration's noise. The bench refuses a figure unless every
register, the footer gate, the kick line and every cell hold their intended
state, the rail lies within 5 mV of its settled value and its charging
current stays under 1% of the figure. In the CI run of ba831bd it gave, in
nA with the data-in registers all 0 and all 1:

===========  ===============  ===============  ===============
Block        tt, 25 C         tt, 70 C         ff, 70 C
===========  ===============  ===============  ===============
macro        0.749 / 0.785    1.620 / 1.691    12.22 / 13.11
columns      0.168 / 0.191    0.700 / 0.722    3.18 / 3.50
controller   0.266 / 0.279    0.405 / 0.453    3.29 / 3.87
decoder      0.218            0.318            3.93
timing       0.094            0.190            1.77
array, vssa  0.0097           0.040            0.298
idle         0.908            2.276            17.04
===========  ===============  ===============  ===============

With the periphery on high-threshold pfets the whole macro asleep is within
a tenth of each budget (10, 40 and 100 nA), and the controller, the decoder
and the timing block, which sleep does not touch, carry most of it, so the
macro asleep draws 0.74 to 0.86 of its idle current. A header over the
access path would save at most the few nA of the decoder, the timing
block's access path and the sense amplifiers, at the cost of its area, a
wake ramp and the clamps and isolation cells that findings 38 to 40 of the
review call for, so it is not built. The sleep-gated device under the tail
and the write enables is not built either: those paths carry about 1 nA for
sixteen columns at ff.

The sense-offset record was run before the column's high-threshold pfets
and was not run again. Those pfets leave the latch, the isolation devices
and the bitlines as they were, so the offset holds. make read-margins was
run again on this build (Read margins).

wake_settled wakes the macro from the same operating point (data 1) at ss,
1.62 V, 0 C and ff, 1.98 V, 70 C: the clock restarts, the wake edge, two
cycles to ready, then a read of a stored word, a write and its read back.
In the CI run of ba831bd it woke from 372.35 mV at ss (settled 372.60 mV)
and from 330.09 mV at ff (settled 330.28 mV), with no bit wrong at either.
sleep_retention also counts the dout bits that change between the sleep
request and the first read after the wake, for both of its sleeps.

Retention-yield model
---------------------

kaoret/model.py predicts the sleeping array from block runs at one corner:
the net current that one cell in each state sends into the rail, split into
its pull-down, access and pull-up paths by bench sources, the current of a
selected and an unselected bank unit and of the off footer against the rail,
and the hold SNM of the open-loop butterfly against the rail. The rail of
each code is where the bank's current equals 128 cells in each state, solved
by bisection of the log ratio, and the sleep current is the share of the
bank's current that reaches vssa. The model bench compares it with the
extracted array at the code that the model's own trim picks at 25 C.

Junction current at the hot corners
    The first model took the whole current that leaves the rail through the
    bank and the footer as the sleep current. At fs, 1.62 V and 70 C it
    predicted 28 pA at a 76 mV rail against 3.45 pA in vssa at 67 mV in the
    array, an error of 712%. At 70 C the drain junctions of the bank and the
    footer and the cells' source junctions return more current from the rail
    to the substrate than the channels carry to vssa, and above about 0.14 V
    a cell's net current into the rail changes sign, so the junctions alone
    hold the rail near 70 mV at fs. The block runs now give every bank device
    its own vssa source, the rail is solved with the whole current and the
    sleep current is read from the vssa share.

Currents at the solver's floor
    At ss and 0 C a cell's net current into the rail falls below 1 fA above
    0.5 V and then changes sign, at the level of abstol. The first model took
    the log of every point and refused the corner. Each curve is now used up
    to its first point that is not positive, and the rail is solved inside the
    span where every curve is known.

The model bench (signoff sim of the working tree before the CI run, one run
a corner, model from the schematic cell, bank unit and footer, array on the
extracted column and sleep block) read:

======  ====  ===========  ===========  ===========  ===========  =======
Corner  Code  Model rail   Array rail   Model sleep  Array sleep  Error
======  ====  ===========  ===========  ===========  ===========  =======
tt      1     270.6 mV     270.9 mV     16.75 pA     16.84 pA     -0.49%
ss      0     372.2 mV     373.4 mV     0.883 pA     0.898 pA     -1.63%
ff      1     260.2 mV     259.4 mV     491.1 pA     487.7 pA     +0.69%
sf      0     307.4 mV     307.6 mV     4.831 pA     4.841 pA     -0.22%
fs      0     76.1 mV      67.5 mV      3.628 pA     3.450 pA     +5.17%
======  ====  ===========  ===========  ===========  ===========  =======

The planted fault tests/faults/footer_lvt.patch draws both footer fingers on
nfet_01v8_lvt in the schematic. The trim partly compensates, so at tt the
model moved by only 18.4%, but it missed the 25% limit at ff (38.9%), sf
(27.9%) and fs (241%), so the row fails at three corners.

Simulation cost
---------------

The runs of this section used the kit's plain cell netlists, as every bench
did before the kit cells were extracted (Supply current by block). A whole-
macro transient at tt runs about 4.3 to 5.4 Newton iterations a time point
at about 12 ms an iteration, most of it the evaluation of the kit's device
models, and each ngspice run also spends about 17 s reading and expanding
the kit's model library. Runs of the decks of active, read_access and
sleep_retention at tt (ngspice 45, one thread, ``rusage all``, the decks
that ``signoff sim`` wrote on the working tree after 15517f5) showed where
the time goes and what each option saves:

=============================  =========  =========================================
Change                         CPU a run  Figures
=============================  =========  =========================================
sleep_retention as it was      797.6 s    0 bits wrong, kick 524.67 mV, rail 511.69 mV after 2 us
  with device bypass           643.6 s    0 bits wrong, kick 524.36 mV, rail 512.26 mV
  bypass, trapezoidal rule     549.6 s    kick 516.62 mV, 8 mV lower; not adopted
  no sense-enable breakpoints  775.1 s    the same; not adopted
  trtol 10                     765.0 s    kick 524.49 mV; not adopted
  bypass, itl4 30              649.9 s    the same as bypass alone; not adopted
active as it was               685.1 s    137.20 uA, 0 bits wrong
  with device bypass           555.3 s    137.25 uA, 0 bits wrong
  bypass, 1 ns step limit      517.9 s    137.26 uA, 0 bits wrong
=============================  =========  =========================================

abstol of 1e-12 instead of 1e-15, gmin of 1e-12 instead of 1e-16, and reltol
of 2e-3 changed neither the iteration count nor the time of the read_access
deck, and the last moved its figures, so none was adopted. Every macro deck
now runs with device bypass, which reuses a device's last evaluation while
its terminals have not moved, and the active bench with a 1 ns step limit.
The 0.5 ns limit had been kept because a 2 ns limit once read the supply
current 4.1 uA higher; 1 ns reads it within 0.01 uA.

The sense-enable breakpoints now lie only over the sense enable's rise,
where the latch resolves, and not over its fall: 0.4 ns apart from 1.2 to
4.0 ns after each read's edge in the macro benches, and 20 ps apart in
read_access's far read alone, where the latch split is measured. With 20 ps
breakpoints from 0.85 to 4.85 ns in both of its reads, a read_access run took
160 to 190 s on a loaded machine, against about 87 s before.

The macro decks no longer solve an operating point. ngspice holds each node
that .ic or .nodeset names in every iteration of an operating point by
scanning every node of the circuit for it, so with the 544 latch nodes of
the macro an iteration took about 240 ms against 12 ms in the transient,
and the gmin stepping of the whole macro (129 iterations at tt) cost about
30 s a run. A direct Newton solution reached the same state within 9 uV in
82 iterations but took 59 s, and a gmin factor of 100 helped at four
corners but not at ff. The decks now start the transient from initial
conditions (uic), both nodes of every cell and output latch set by .ic and
every other node at 0 V, and the first cycle, which holds the reset and no
access, settles the rest. The read_access deck at ss, 70 C took 58.0 against
89.6 CPU seconds, with access 1.6821 against 1.6823 ns, latch split 706.4
against 705.6 mV and the same peak, bitline split and lowest bitline within
0.1 mV. ``signoff sim`` at one corner on the working tree then gave, against
the same benches from their operating points (with device bypass in both):
wake at ss 80 against 121 s, settle 2.9951 against 2.9952 ns;
sleep_retention at tt 631 s, 0 bits wrong, kick 524.43 against 524.96 mV;
active at tt 479 against 518 s, 0 bits wrong, 136.16 against 137.26 uA, the
columns 56.05 against 57.14 uA and the decoder 8.00 against 8.34 uA,
because the first accesses now find the registers and the floating nodes of
the column's periphery in another state. The unpowered test buffer's nodes,
which nothing drives, drift up from 0 V for microseconds, so the test path's
share of the supply current reads about 13 nA there instead of about
0.01 nA. The sleeping macro's current is leakage, where that drift gave
70.4 against 27.0 nA at tt, so the startup bench keeps the guided operating
point, with .nodeset on the low nodes and gmin stepping, when it reads that
current for make sleep-current. The sleeping array's decks keep their guided operating points, which
trim and retention_current need at picoampere currents: one costs about
7.5 s (36 iterations at tt, 1.98 V).

The sleeping array's decks hold each cell's high node by .ic and no longer
guide its low node by .nodeset, which the held high node makes needless and
which halved the guided nodes that every iteration of their operating
points pays for. ``signoff sim`` of trim on the working tree took 131.9
against 206.7 CPU seconds at tt (both supplies), with the same trimmed codes
at tt, ss and fs and every printed rail within 0.25 mV, and retention_current
at fs printed the same figures with and without the low nodesets.

In the sleeping array's benches, trim reruns the nominal and the picked code
at gmin ten times lower in its sweep's own deck, which saves a deck's parse
(212 against 226 CPU seconds at tt, the low-gmin rails identical).
retention_current reads the array only at the consecutive codes that the
model's 25 C rails place around 300 mV with 5 mV to spare, which the model's
rails matched within 0.8 mV at every lock corner in the CI data, and skips
the hold SNM that it does not use (253 against 270 s at tt, figures
identical). The clock-stopped sleeps of sleep_retention and the model's
array run step under a 100 ns limit (sleep_retention 829 against 868 s at
tt, figures identical, the rail after 2 us within 0.1 mV; model 19 against
25 s). A 10 ns limit in startup saved nothing and moved the controller's
sleep current by 7 to 9%, so startup keeps its 1 ns limit. Reading the idle
current 100 ns after the footer turned on, in the sleep run, read 10% above
idle from its own operating point, so idle keeps its own.

The wake bench steps under a 1 ns limit instead of 0.2 ns (settle 3.004
against 2.995 ns at ss, 53 against 82 s), retention_current's three
transients of the settled array under 10 ns instead of 1 ns (every figure at
tt identical), and active and sleep_retention no longer end with an idle
cycle after their last read, whose output is sampled 18 ns after its edge.

Two fresh-clone CI runs measured the whole: the run of 90877f6, before the
startup, wake, retention_current and trailing-cycle changes, took 27.1
minutes of wall time and 153.7 CPU minutes to the end of
signoff/kaoret.toml (it stopped there on a stale pending row), and the run of
699487e took 28.8 minutes and 162.8 CPU minutes for the whole .ci/run, and
the run of 137cb6d, whose decks differ from it only in a comment, 31.5
minutes and 178.7 CPU minutes with every figure identical. The
cheaper startup, wake and retention_current runs saved about 4 CPU minutes,
but active and sleep_retention took 45.6 and 63.5 minutes against 41.6 and
57.8, because six whole-macro runs at once contend for the machine's memory
and each ran 5 to 10% longer than alone, and by up to 15% more from one CI run
to the next. Neither the CPU budget of 150 minutes nor the 30 minutes of
wall time is met, and signoff/pending lists them. The next cut must come from those two
benches: each access costs about 10 CPU seconds at about 5 Newton
iterations a time point, and no option tried (above) lowers that without
moving a figure.

A sleep_retention run at tt, stopped at 360, 2380 and 2760 ns (ngspice's
rusage, the deck that ``signoff sim`` wrote on the working tree of ef65435),
put 115 CPU seconds in the reset cycle and the 16 writes, 5 s in the 2 us
clock-stopped sleep and 180 s in the three wake cycles and the 16 reads:
about 5 s a write and 10 s a read, at 5 Newton iterations a time point and
16 ms an iteration, two thirds of it in the kit's device models. A read takes
about 129 time points against 77 for a write. Without the reads'
sense-enable breakpoints it took 107 points but more time (303 against 294 s
to 2760 ns), and vntol of 1e-5 and 1e-4, abstol of 1e-12, rshunt, itl4 of 4,
newtrunc and maxord of 3 changed neither the iterations a point nor the
time. trtol of 10 took a tenth fewer points through the writes and 4.5% off
an active run at tt (136.10 against 136.16 uA), but at ss and 70 C it moved
the far read's sense enable 49 ps earlier and spread the mismatch samples'
access from 1.673-1.712 ns to 1.662-1.762 ns, so it is not adopted.

Each whole-macro run walks about 3 GB of the kit's expanded device data, so
the Makefile now runs ngspice with its heap on transparent huge pages
(``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, which takes effect where the
kernel grants huge pages on request, as on the build machine). Run side by
side, the reset and 16 writes of sleep_retention took 120.9 against 136.7
CPU seconds with the same 1339 time points, and read_access at ss, 70 C
printed the same figures with and without it.

The mismatch samples of read_access judge the access time alone, so they no
longer carry the far read's 20 ps breakpoints nor read the latch split, and
take the 0.4 ns breakpoints of the other macro benches on both reads: a
sample took 36 to 39 CPU seconds against 55 to 62 s with the split (and about
90 s in CI), with access of 1.673 to 1.712 ns at ss, 70 C. The nominal run at
ss, 70 C still prints the split with its step check, and make read-margins
covers the other lock corners. footer_cost times its two reads the same way.

The fresh-clone CI run of 4316e40, with both changes, took 22.3 minutes of
wall time and 124.5 CPU minutes (122.4 user and 2.1 system), within the
30 minutes and 150 CPU minutes, with every row's figure as before. Summed
over each bench's runs from their folders' file times, sleep_retention took
48.0 minutes against 64.8 in the CI run of 137cb6d, active 37.4 against
51.6, read_access 10.4 against 19.3, trim 8.9 against 12.9 and
retention_current 6.5 against 10.6.

The CI run of 8759e74 added the sleep-current benches (macro_sleep, 5.7
minutes over its three runs, and wake_settled, 3.1 minutes over two) and the
high-threshold periphery, and took 24.3 minutes of wall time and 139.3 CPU
minutes.
The CI run of 2645a02, whose decks differ from it only in macro_sleep's count
of lost cells, took 23.5 minutes and 134.2 CPU minutes with the same figures.

With every kit cell extracted, the CI run of ba831bd took 33.3 minutes of
wall time and 188.1 CPU minutes (185.3 user and 2.7 system), over the 30
minutes and 150 CPU minutes, and signoff/pending lists the miss. Summed
over each bench's runs from their folders' file times, sleep_retention took
79.6 minutes against 52.3 in the CI run of 2645a02, active 54.4 against
38.0 and read_access 11.8 against 8.8. Over the first 100 ns of the active deck the extracted cells
took as many iterations as the plain ones, so the extra time lies in the
later cycles, and where it goes was not traced. No run left the sign-off
for it.

Runs that gate nothing left the sign-off for make targets whose results are
recorded in Records outside CI: the active run at ff, 1.98 V, 0 C
(``make supply-fast``), the sleeping macro's current by block, which needs
the startup bench from an operating point (``make sleep-current``), and the
read path's printed rows at the lock corners other than ss and 70 C
(``make read-margins``). In CI the startup bench now times the rail's rise
from initial conditions and prints no current. The replica fault reruns read_access at ss and
70 C, one run of about 1.5 minutes, in place of a whole active run.


The CI run of a4f5274 took 59.6 minutes of wall time up to the end of
signoff/kaoret.toml and about 247 CPU minutes, over the 45-minute and
200 CPU-minute budgets. Its benches' times are in the README. A single
active run at tt took 643 CPU seconds with no sense-enable breakpoints and
701 s with them 200 ps apart, so the breakpoints cost about 9%, and the rest
of the growth is the new read path's gates and the extra runs.


The CI run of ba18b56 took 43.0 minutes of wall time and 212 CPU minutes on
8 cores, the CI run of 33bcc6a, which added the bracketed trim in
retention_current and the shorter active and startup runs, 39.8 minutes and
200.5 CPU minutes, and the CI run of e856ad0, with the array's free runs in
10 ns steps and the read access run ending with its read, 39.3 minutes and
195.1 CPU minutes. Profiling single runs (ngspice 45, rusage, one run at a
time on the build machine) found where the time goes:

- An operating point of the sleeping array costs about 11 s at any code, 56
  Newton iterations of about 200 ms each, against 5 ms an iteration in the
  transient that follows, so the trim sweep and the retention bench spend
  most of their time in their eleven operating points. A DC sweep through
  the codes by continuation gave the same rails within 0.05 mV but needed as
  many iterations a point (43 s for four codes), and was not adopted.
- The direct Newton solution of the whole macro fails after 100 iterations
  at every corner before dynamic gmin stepping converges. Going straight to
  gmin stepping (.option noopiter) cut the operating point from 81 to 33 s
  with the same result, which every macro deck did until the decks started
  from their initial conditions (above). Starting from the initial conditions
  alone (uic) saved 35 s more at tt with the same figures, but was not
  adopted then.
- In sleep_retention the two 2 us clock-stopped sleeps under a 0.5 ns step
  limit held about 8,000 time points. A 20 ns limit ran the tt deck in 658
  against 1018 CPU seconds, with 0 bits wrong in both, the same rail after
  2 us (511.88 mV) and a kick peak 2.4 mV higher. The accesses step under
  0.5 ns on the solver's error control alone, so the deck ran with a 5 ns
  limit, and now runs with 100 ns (above).
- retention_current repeated the trim bench's eight-code sweep at each of
  its eleven points. It then read the array at the code that the model's
  rails pick at 25 C and at its two neighbours (now the codes around 300 mV,
  above), and kaoret.trim accepts the
  pick only when those readings bracket 300 mV with the nearest code
  retaining, which proves the same code that the full sweep would give
  because a stronger code never raises the rail. Otherwise it reads every
  code. That saves five of the bench's eleven operating points.
- read_access at ss and 70 C read 1.4452 ns with a 0.05 ns step limit,
  1.4116 ns at 0.2 ns and 1.4135 ns at 0.5 ns, in 148, 98 and 89 s. The
  bench now runs at 0.1 ns, and ends with the far row's read rather than a
  cycle after it.
- The 100 ns free run after each operating point of the sleeping array took
  100 time points at a 1 ns limit. At a 10 ns limit it took 21, with every
  rail and lost-cell count of the tt, 1.98 V sweep unchanged (399.95 to
  251.75 mV), which saves about 1.4 s a code.

Test buffer trade-offs
----------------------

Power header
    A 0.15 um header would itself leak 1.7 nA at fs and 70 C with test_en
    low. The header is a regular-threshold pfet_01v8 of 0.35 um, which blocks
    the leaky lvt devices behind it.

Input pair
    Larger input devices cut the random offset further, but they kick the
    sleeping rail harder when test_en rises, so the pair stays at 8/2 um.

Output sink
    The sink's 1 um channel keeps its gate load small, at the cost of 0.6 mV
    of systematic offset.

Output gate
    The nfet of the output gate drops about 0.3 mV into the tester at a
    0.5 V reading.

Design failures
---------------

Footer folded into four fingers
    The footer was first written as w=6.72 nf=4. ngspice stopped at the model
    check (u0 negative in the selected bin). Every device is now a single
    finger, and the layout will fold it.

Input changes on the clock edge
    The first active deck started its clock pulse half a period late, so every
    input changed exactly at a rising edge. The clock is now a PWL source whose
    edges fall on whole periods, and the inputs change at the falling edge.

Test-enable pull-down at ss
    The pull-down on test_en was first one nfet_01v8 of 0.42/20. The kit's
    model check rejects that size at ss (Pclm negative), which left the whole
    macro without an operating point at that corner. Two 0.42/10 devices in
    series carry about 2 uA from a driven pin at every corner.

Slow transient runs
    With ngspice's default sparse solver and a 0.05 ns step limit, the active
    bench had not finished 1,180 ns of the macro after 30 minutes. KLU made the
    same run about three times faster, and a step limit of 0.5 ns, with edges
    still resolved by the solver's own error control, another two to three
    times.

Sense enable fired with the wordline
    The first active run at tt read 222 bits wrong, always in the read that
    follows a write. The sense-enable chain of eight minimum inverters was only
    about 0.1 ns slower than the wordline's three-gate path, so the latch fired
    before the bitlines split and resolved on the 60 mV left by the write
    driver's data edge coupling into the bitlines. Two 0.42/1.5 inverters in the
    chain now hold the sense enable about 1.6 ns behind the wordline at tt.

Operating point of the sleeping array
    An operating point of the whole array guided by .nodeset alone converged to
    the stored state at tt, ff and sf, but at fs (every code) and at ss (one
    code) Newton's method failed from the guess, and gmin stepping then landed
    on the metastable solution with every cell at mid-rail and the rail near
    1 V. Raising the iteration limit did not help, and neither did the test
    buffer powered in the same run. The trim, retention and start-up benches
    now hold each cell's high node by .ic and guide the low node by .nodeset,
    as for any latch, take the operating point that this gives, and run 100 ns
    free before reading the rail and counting the cells whose nodes have
    closed. Retention itself is proven by the full transient of data_retention
    at code 0, the highest rail. The pin reading is taken from the test buffer
    in a run of its own, with its input at each settled rail through the sleep
    block's own test gate, since the gate carries no DC current.

gmin at the weakest code
    At fs and 25 C the code 0 rail moved 8 mV between gmin of 1e-15 and 1e-16,
    where the other codes moved about 1 mV, because the base string alone
    carries only a few picoamperes there. gmin is now 1e-16 for every bench and
    the trim's check reruns at 1e-17.

Kick too small
    With a 0.4 pF kick capacitor the startup run at tt landed the rail at
    441 mV against a settled code 0 value of 432 mV, a margin of 9 mV that the
    1.62 V corners would lose. The rail carries about 1.2 pF besides the kick
    capacitor, so a 0.6 pF capacitor lands a 1.62 V kick near 530 mV.

Supply current over the limit
    The first passing active run drew 153.7 uA against 150 uA at tt. Separate
    supplies on a 120 ns run showed 88 uA in the array, 29 uA in the timing
    block, 24 uA in the controller and 4 uA in the decoder. The precharge
    turned on at the clock's fall while the write driver and the wordline were
    still on, so the two fought for a few hundred picoseconds every cycle. The
    precharge now waits until the wordline and write enables have fallen,
    which cut the array's share to 73 uA.

Sense latch resolved backwards by the integrator
    At sf the active run read every bit inverted, and at ss the first read
    after a 2 us sleep failed, while the same decks with a 0.2 ns step limit
    read correctly. With the trapezoidal rule and a step limit of 0.5 ns or
    more, ngspice resolved the sense latch against a 0.7 V split. Every bench
    now integrates with Gear's method, which read correctly at 0.5 ns.

Memory of the long runs
    Eight macro runs at once used about 3.4 GB each and the kernel killed four
    of them. Each macro bench now saves only the supply, the outputs and the
    nodes that it measures, and the array sweeps discard each code's results
    once printed.

Plain decks and the extracted column
    With the column listed by its layout, signoff rewrote each .ic of the
    plain macro decks from xdut.xarray.xcolumn0.xcell0_qb into
    xdut.xarray_xcolumn0_xcell0_qb, a name that does not exist, because the
    column sits two levels below the bench's instance. The wake run stopped
    on an .ic syntax error. The active, wake and read_access benches now
    write their own decks around the netlist that signoff hands them
    (benches/macro.py), and every storage node goes through kaoret.nodes,
    which checks the flat name against the netlist being simulated.

Class split in the wrong units
    The first deck that splits the sleep current by device class gave the
    sleep block's trim and enable ports as numbers, which ngspice reads as
    node names, so the trim inputs floated and the operating point fell
    back to a transient one. The bench refused the figure, as it must. The
    ports are now tied to vdd and 0 by name.

Gmin stepping in every trim code
    Each code of the trim sweep spent about 45 s in its operating point,
    almost all of it in gmin stepping, and the sweep of ten points cost more
    than an hour of CPU. The unpowered test buffer's floating inner nodes
    caused it. With the buffer left off the bus, whose gate input draws
    nothing, the operating point converges directly in about 26 s, and the
    rail moved 0.5 uV at tt and 1.98 V. The buffer still gives the pin
    reading, in its own deck.

Replica fired late
    The first replica (four discharge cells, its wordline from the buffered
    enable, an inverter, and3 and buf_4 sense path, and the wordline ending a
    delay cell after the sense enable) still let the bitlines split by 1362 mV
    at ss and 70 C. The bitline falls at about 2.5 V/ns, and the replica
    tripped within 0.1 ns but the sense path took 0.6 ns and the wordline
    stayed on another 0.6 ns. The replica's wordline now comes from the
    unbuffered enable, the sense path is a nor2 into a buf_8, and the
    wordline ends from the nor2's output.

Latch resolved backwards at a small split
    With four discharge cells every read of the active bench at ss and 0 C
    came out inverted (528 bits wrong), while the same deck with a 0.05 ns
    step limit read correctly. The latch nodes were only about 40 mV apart
    when it fired, and at the bench's 0.5 ns step limit the integrator
    resolved it the wrong way, as in the earlier note. Two discharge cells
    fire the sense enable later, the latch nodes split by about 100 mV, and
    the five corners read correctly at the bench's own step.

Offset bisection lost its vectors
    The first sense_offset deck failed with "RHS invalid", because vectors
    made after a tran belong to that run's plot and vanish at reset. Every
    vector that the bisection keeps is now made before the first run.

Replica lighter than a drawn bitline
    The replica was first loaded with the schematic's estimate of a bitline's
    wiring (a 1.5 um MIM, about 4.5 fF). The extracted column gives each
    bitline about 10.7 fF, so the real bitline fell slower than the replica,
    and the split at the sense enable shrank to 298 mV at ss and 210 mV at fs.
    The replica now carries 10.7 fF.

Replica ahead of the wordline at ss and 0 C
    On the extracted column the active bench read 386 bits wrong at ss and
    0 C. The replica's wordline came from the unbuffered enable and drove
    only two cells, so the replica fell 0.6 ns before the real bitline began
    to move, and the latch fired on a split of about 17 mV left by the
    previous write. With a 0.05 ns step limit the same deck read correctly,
    but a 17 mV split is inside the amplifier's 24 mV worst offset, so the
    fault is in the circuit, not only in the integrator. The replica's
    wordline now goes through the decoder's own NAND3 and driver from the
    buffered enable and carries a wordline's 46 fF.

Kick too small for the drawn rail
    The crossing of ss devices with the kit's low capacitance (1.62 V, 0 C)
    gave no start-up figure: the 17 by 17 um kick capacitor (518 fF there)
    lifted the drawn rail, about 2.1 pF, only to 318 mV against a settled
    code 0 rail of 372 mV, and leakage then took about 66 ms to reach 90%
    of it. At the locked ss corner the kick cleared the settled rail by only
    11 mV. The capacitor is now 17 by 24 um over and beyond the bank, which
    lands a 1.62 V kick near 490 mV at nominal capacitance and 410 mV at low
    capacitance, still under the 0.6 V at which hold SNM is judged.

Supply current on the extracted column
    The drawn column adds about 11 fF of wiring to each bitline and 2 fF to
    each wordline segment, and the average supply current at tt, 1.8 V and
    25 C (active bench, alternating write and read at 50 MHz) rose above
    the specification's 150 uA. Three attempts were run, each with the
    extracted column and sleep block:

    ====  ==========================================  ==========  ==============
    Try   Replica wordline                            tt supply   ss, 0 C reads
    ====  ==========================================  ==========  ==============
    1     unbuffered enable, two cells' load only     149.2 uA    386 bits wrong
    2     buffered enable through a NAND3 and         158.7 uA    correct
          driver, a wordline's 46 fF
    3     unbuffered enable through a NAND3 and       156.6 uA    correct
          driver, a wordline's 46 fF
    ====  ==========================================  ==========  ==============

    The fixed sense-enable chain of the first build read 159.7 uA on the same
    column. The third design is kept, because the first misreads at ss and
    0 C, and the row stays open at 156.6 uA. The read still swings a bitline
    by about 1.3 V at ss and 70 C before the wordline falls, through the
    and3b, the wordline buffer, the decoder's NAND3 and its driver, so the
    next step is a kill path that does not pass through the decoder.

Latch fought the bitline as se fell
    With the isolation gates on se_pre, they opened while the buffered se was
    still high, so the latch's low node pulled its bitline from 1.46 to 1.03 V
    at tt before the precharge started (read_access, far cell 4 sigma weak).
    The isolation line now rises with se and holds until pre_n is low.

Kill line through NOR2 drivers
    A NOR2_4 fed from the replica drove the 16 NOR2_4 wordline drivers' kill
    inputs, about 150 fF through a series pull-up, so the wordline fell
    0.4 ns after the replica and the split reached 500 mV at tt. The replica
    bitline now drives the rows' NAND4 inputs itself.

Isolation closed before the latch caught up
    With se and the isolation fired in parallel with the kill, the latch's
    nodes were still 60 to 100 mV behind the bitlines when the isolation
    closed, and the weak cell's latch split at sf and 0 C was 34 mV against
    388 mV of bitline split. se now follows the kill by two buffers.

Read split at the sense enable
    At tt a drawn bitline of about 21 fF falls at about 3.5 V/ns, so every
    gate of kill latency (about 50 ps) adds about 175 mV to the split. A
    replica that starts with the rows cannot end a wordline before its own
    threshold, the NAND4 and the driver have switched, about 150 ps after its
    cells turn on, and with 16 and 24 discharge cells it left 840 and 790 mV at
    tt. Only a replica that starts ahead of the rows, from the unbuffered
    wordline enable, gets under 250 mV. That lead is a logic delay, which
    does not scale with the cells' current, so the split spreads widely over
    the corners. Three designs with the lead were run, each with the
    extracted column and the far cell 4 sigma weak (read_access, one run each,
    on the tree of d740e64 with the cell count changed, the eleven-cell runs
    still with 2 um write pull-downs):

    ====  ========================  ============  ============  ============  ============
    Try   Discharge cells           tt, 25 C      fs, 70 C      ff, 70 C      ss, 0 C
    ====  ========================  ============  ============  ============  ============
    1     11                        220 / 80 mV   78 / 36 mV    wordline      597 / 372 mV
                                                                ended below
                                                                half supply
    2     10                        272 / 115 mV  112 / 60 mV   83 / 14 mV
    3     9                         360 / 168 mV  168 / 101 mV  130 / 35 mV   687 / 435 mV
    ====  ========================  ============  ============  ============  ============

    Each cell gives the widest bitline split and the weak cell's latch split.
    Eleven cells meet 250 mV at tt, but leave 36 mV on the latch at fs and
    70 C, where read_access_mismatch runs with up to 25 mV of sense offset,
    and at ff they end the wordline before it reaches half the supply. Ten
    cells are kept, and the bitline split at tt stays 22 mV over the 250 mV
    that the plan sets. A replica whose lead is itself set by cells, or a
    kill path as short as the bitline's own rise, would be needed to hold
    both.

Sleeping array decks without the isolation line
    The sleeping array's deck builder (kaoret/sleep_decks.py) wrote the
    array's instance with a fixed list of held lines, which lacked the new
    iso port, so every trim, retention_current, model, startup and
    sleep_retention run of the sign-off run of f776bb3 stopped with too few
    nodes for the array. The instance now holds iso low, open as in sleep, and
    a unit test compares its node count with cells/array.sp's ports.

Breakpoint on a stimulus corner
    The first windows of sense-enable breakpoints started 10.1 ns after each
    read's clock edge, on the corner where the next cycle's inputs finish
    their edge. At sf the two breakpoints landed a rounding error apart at
    990.1 ns and the active run stopped with a time step too small. The
    windows now keep at least 50 ps from every stimulus corner.

Array sleep current at ss on the new column
    In the CI run of a4f5274 the model row read 69.2% at ss: the sleeping
    array on the extracted column drew 0.522 pA at ss, 0 C and 372.6 mV,
    against 0.883 pA from the model. The same bench on 1c4a409 read 0.898 pA
    (1.6%), and on the redrawn sleep block with the old column 0.885 pA
    (0.18%), so the change lies in the column, whose isolation line, se route
    and 1 um write pull-downs are new. tt, ff, sf and fs agree within 5.3%.
    The bench measured 100 to 200 ns after its guided start, and at ss and
    0 C the new column's floating nodes were still settling then: the same
    deck read 0.810 pA between 1.5 and 2 us, the same with 5 and 10 ns steps.
    The array run now settles for 1.5 us in 10 ns steps, and the model bench
    on the tree after a4f5274 read 0.21% at ss and at most 5.30% (fs) at the
    five lock corners (``signoff sim -j 5 signoff/kaoret.toml model``).

Write-flip measure in the replica fault
    The planted fault replica_on_writes ended every write's wordline early, so
    no cell flipped, and the active bench's write-flip measure then failed and
    voided the run. signoff counts a void run as no figure, not as a failure,
    so the fault was not caught. The measure now counts a write that never
    flips as a whole cycle. That fault belonged to the leading replica and
    was replaced by replica_detector_on_wordline, aimed at read_access, whose
    access time likewise counts a read that never completes as a whole cycle.

Replica that led the rows
    The replica wordline started from wl_en_int, ahead of the rows' wl_en
    buffer, so that the kill landed while the split was small. At fs, 1.62 V,
    70 C the kill then reached the rows while the far wordline was still
    rising: it peaked at 0.955 V, the weak column's latch held 10.9 mV, and
    read_access_mismatch samples gave no figure. The split was the
    replica's delay minus a logic lead, two delays that scale differently.
    The replica now copies the read path from the buffered wl_en, with a
    drawn wordline's and bitline's loads (Read timing from a replica
    bitline), and the far wordline reaches the full supply at every lock
    corner.

Latch split read during regeneration
    read_access read the latch split when se crossed half the supply, after
    the tail conducts, and abs() dropped its sign. At ss, 70 C the breakpoint
    window ended at 2.05 ns while se rose at 2.2 to 2.5 ns, so the figure was
    interpolated over a step of 0.11 to 0.13 ns: the weak column held 264 mV
    just before the crossing and about 450 mV was printed. The split is now
    signed and read when se crosses 0.3 V, with breakpoints 20 ps apart over
    the far read's sense-enable window, and the bench refuses it when the
    step across that edge is longer.

Wake settle read across the first accesses
    The first cut of wake_settled timed the rail's last exit from its 50 mV
    band over the whole run, and read 102 ns at ss and ff. The reads and the
    write after ready lift the rail above 50 mV while the cells discharge the
    bitlines through the footer, so the figure measured an access and not the
    wake. wake_settled now gives only the bits wrong and the rail at the wake
    edge, and the wake_settle row keeps its own bench, which makes no access.

Sleeping column split released from .ic
    sleep_split first held the cells by .ic and released them in a
    transient, which stopped at its first time point on the zero-volt probes
    around every device. The column's deck now solves an operating point
    guided by .nodeset on both nodes of each cell and of the output latch.

Supply current on the kit's plain cells
    The supply current row passed at 134.88 uA with every kit standard
    cell simulated from the kit's plain netlist, which gives its devices no
    junction areas and the cell no wiring. With the cells extracted from the
    kit's layouts the same build drew 162.12 uA at tt (the controller 37.79
    against 20.13 uA, timing 57.78 against 51.82 uA). Every bench now takes
    the kit cells' extracted views and refuses plain ones. A Gray-coded
    sequencer on a gated clock and buf_4 drivers on wl_en and the write
    enable read 152.91 uA with the rows' NAND4_2 kept, and 146.41 uA with
    NAND4_1 rows.

Extracted kit cells that did not converge
    The first active run on the kit cells as Magic extracts them ran past
    its 50 minutes at tt. The coupling capacitors between the cells' signal
    nets took ngspice to about 34 Newton iterations a time point, against
    5.5 with the plain cells. scripts/kit_views.py now ties each of them to
    ground at both ends (Supply current by block).

Sense enable outside its breakpoints
    With the extracted kit cells the sense enable crossed 0.3 V at 3.52 ns
    after the clock edge at ss, 1.62 V, 0 C, past the breakpoint window of
    1.0 to 3.2 ns, and read_access refused its latch split for a time step
    of 118 ps there. The window is now 1.2 to 4.0 ns.

Planted fault out of its context
    The first CI run of this build ended SIGNOFF FAIL, because the replica
    detector's planted fault still carried the kill buffer's old line as
    its context and no longer applied to cells/timing.sp. The patch now
    carries the inv_2 line, and read_access at ss, 70 C with it applied
    gives 20 ns of access and 16 bits wrong.

Records outside CI
------------------

These runs are kept outside CI. The test_en and trim-step records were run
once on the schematic with `make records`, with the first bank (a 0.84 um base
string and units of 4 um) and the schematic column, and have not been run
again with the bank of 22 units or the drawn blocks. The sense amplifier's
offset was run with `make sense-offset` on the schematic sense amplifier.

test_en left open (records/test_en_open.toml, retention_current at tt, 70 C)
    With test_en undriven, held only by the macro's pull-down, the array drew
    74.74 pA asleep against 752.8 pA idle, a ratio of 0.0993, the same as with
    test_en driven low (74.75 pA, 0.0993). The test gate stays open.

Trim code step (records/trim_settling.toml, ss, 1.62 V, 25 C)
    The sleeping array settled at code 0 (391 mV) was stepped to code 7 and
    followed for 800 ms. The rail read 340 mV 2 ms after the step, 258 mV
    after 10 ms, 209 mV after 50 ms and 208.4 mV from 200 ms on. A reading
    taken within milliseconds would have been 131 mV high. The production rule
    (readings 100 ms apart agreeing within 2 mV) accepted 208.43 mV at 200 ms,
    0.01 mV from the final value.

gmin check at code 0
    In the first CI run the trim at ss and 25 C refused its figures because the
    code 0 rail moved 2.1 mV between gmin of 1e-16 and 1e-17 (391.0 and
    393.1 mV). Code 0 is the base string alone, about 90 mV from the target,
    and is never picked there. The rerun now holds the rails that the bench
    prints, at the trimmed and the nominal code, to the 2 mV limit, and the log
    lists the move at every code.

Sense amplifier offset (make sense-offset, records/sense_offset.toml)
    The input split at which the latch flips, found by a 14-step bisection
    over +/-200 mV on floating 20 fF bitlines, over 50 fixed-seed mismatch
    samples on the schematic sense amplifier. ss, sf and fs were run with
    ``make sense-offset JOBS=3`` on the sense amplifier of 2bdc93a (its
    isolation gates on their own iso line), and tt and ff with ``signoff sim
    -j 2 records/sense_offset.toml sense_offset --corner tt --at temp=0``
    (and likewise at 70 C and for ff) on the tree after 15517f5, whose sense
    amplifier is unchanged since 2bdc93a:

    ======  =====  ========  ========  =====================  =================
    Corner  Temp   Mean      Sigma     Worst sample           Range
    ======  =====  ========  ========  =====================  =================
    tt      0 C    0.56 mV   9.88 mV   +24.3 mV (sample 41)   -20.9 to +24.3 mV
    tt      70 C   0.54 mV   9.66 mV   +23.3 mV (sample 41)   -20.1 to +23.3 mV
    ss      0 C    0.55 mV   9.88 mV   +24.5 mV (sample 41)   -21.0 to +24.5 mV
    ss      70 C   0.56 mV   9.86 mV   +24.2 mV (sample 41)   -20.8 to +24.2 mV
    ff      0 C    0.52 mV   9.77 mV   +23.4 mV (sample 41)   -20.4 to +23.4 mV
    ff      70 C   0.49 mV   9.35 mV   +21.9 mV (sample 41)   -19.0 to +21.9 mV
    sf      0 C    0.54 mV   9.64 mV   +23.9 mV (sample 41)   -20.4 to +23.9 mV
    sf      70 C   0.54 mV   9.62 mV   +23.5 mV (sample 41)   -20.2 to +23.5 mV
    fs      0 C    0.55 mV   10.05 mV  +24.8 mV (sample 41)   -21.4 to +24.8 mV
    fs      70 C   0.56 mV   9.73 mV   +23.7 mV (sample 41)   -20.4 to +23.7 mV
    ======  =====  ========  ========  =====================  =================

    The latch split at the sense enable must therefore reach 74.8 mV (the
    worst sample, 24.8 mV at fs and 0 C, plus 50 mV) with the weak read cell.
    The Read margins section compares it with read_access at every lock
    corner at 0 and 70 C.

Supply current at the fast corner (make supply-fast)
    The active bench at ff, 1.98 V, 0 C on the working tree before the CI
    run of this build (extracted column, sleep block and kit cells, rest
    schematic): 165.90 uA, with the columns 63.12, timing with its replica
    56.24, the controller 36.76 and the decoder 9.77 uA, a write 6.06 pJ and
    a read 7.08 pJ, and 0 bits wrong. The specification's 150 uA holds at
    typical only, and ``signoff sim`` printed this point as missed only
    because it judged the row away from its own corner.

Sleeping macro's current (make sleep-current, records/sleep_current.toml)
    The startup bench from the macro's operating point, on the working tree
    before the CI run of this build (extracted column, sleep block and kit
    cells, rest schematic), averaged over the last 60 ns with the clock
    stopped, in nA:

    ==========  =========  =========  =========
    Block       tt, 25 C   tt, 70 C   ff, 70 C
    ==========  =========  =========  =========
    columns     7.487      10.07      13.18
    timing      5.254      6.975      8.295
    controller  1.740      2.171      4.984
    decoder     0.2203     0.3168     3.932
    sleep       0.0396     0.0520     0.0580
    test path   0.0075     0.0164     0.0503
    macro       14.75      19.60      30.50
    array       0.267      0.696      2.317
    ==========  =========  =========  =========

    The last row is the array's current in vssa in the same window, which
    still drains the kick and so bounds its settled share from above. The
    window still carries the charge of the rail, the kick capacitor and the
    nodes that the stopped clock left, so the settled figures are
    macro_sleep's (Sleeping macro's current by device). In the same run
    sleep_split solved the column alone at tt, 25 C and ff, 70 C, but at tt,
    70 C its operating point stopped with a time step too small at the din
    driver's kit buffer, now extracted, so that point gave no figure.

Crossings (make crossings, records/crossings.toml)
    Each block's shortest bench was run once at four crossings, with the
    drawn column and sleep block and every kit cell extracted: slow and cold
    (ss, 1.62 V, 0 C, high R and C), fast and hot at low supply (ff, 1.62 V,
    70 C, low R and C), ss devices with low R and C (1.62 V, 0 C) and ff
    devices with high R and C (1.98 V, 70 C). The run was made on the
    working tree after the CI run of ba831bd. trim ran at each crossing's own
    temperature, a stress case against the 25 C window.

    ============================  =========  =========  =========  =========
    Bench and figure              Slow and   Fast, hot  ss, low R  ff, high
                                  cold       at 1.62 V  and C      R and C
    ============================  =========  =========  =========  =========
    test_buffer, PM (deg)         76.43      72.93      73.36      77.16
    sleep_snm (mV)                457.45     431.48     457.45     570.64
    sleep_block, footer (ohm)     135.49     131.06     135.49     110.22
    sleep_block, bank ratio       24.01      18.27      24.01      18.29
    column_read, split (mV)       1656.0     1640.3     1656.0     2009.9
    startup, settle (us)          0.00447    0.00302    0.00454    0.00213
    startup, kick margin (mV)     127.2      147.4      51.8       303.0
    trim, pin (mV) and code       301.2, 2   293.5, 0   301.2, 2   330.8, 0
    trim, largest step (mV)       50.7       65.0       50.7       70.9
    wake, settle (ns)             4.373      3.520      4.184      2.855
    read_access (ns)              2.155      1.316      2.136      0.946
    read_access, split (mV)       1510.1     1388.7     1507.9     1556.9
    read_access, bits wrong       0          0          0          0
    ============================  =========  =========  =========  =========

    Every figure met its limit. The smallest kick margin is 51.8 mV, with
    ss devices and low R and C.

Hold SNM over 50 samples (make mismatch, records/mismatch.toml)
    The sleep_snm bench (schematic halfcells on a 0.6 V rail) over 50
    fixed-seed samples at 1.62 V, seed N for sample N:

    ================  ========  ========  ====================
    Point             Mean      Sigma     Worst (sample)
    ================  ========  ========  ====================
    ss, 0 C           443.6 mV  12.0 mV   411.6 mV (25)
    ss, 70 C          438.3 mV  10.2 mV   413.2 mV (25)
    fs, 0 C           431.8 mV  13.1 mV   386.8 mV (15)
    fs, 70 C          416.6 mV  13.7 mV   369.1 mV (15)
    ================  ========  ========  ====================

    Every sample clears the 80 mV limit by more than 280 mV.

Retention-yield sweeps (make sweeps, records/sweeps.toml)
    benches/model_sweeps.py ran the model at every code from 0 to 70 C in
    5 C steps from schematic block runs at each temperature, trimmed at
    25 C, then drew 10,000 cells (seed 130) of the six threshold shifts of
    one cell from the kit's matching constants (sigma 32.8 mV for the
    pull-down, 12.8 mV for the pull-up and 55.4 mV for the access device).
    Each cell's hold SNM follows from the sensitivities of both butterfly
    lobes to a 10 mV shift of each device, and its leakage from the
    sensitivity of its rail current. The run was made on the working tree
    before the CI run of this commit, at each process and both supply ends,
    at the locked corner's temperature:

    ========  ====  ===========  =================  ===========  ===========  ===========
    Point     Code  Worst ratio  SNM at the rail    Worst SNM    SNM at 0.6   Ratio with
              25 C  0 to 70 C    mean, sigma        of 10,000    V, worst     mismatch
    ========  ====  ===========  =================  ===========  ===========  ===========
    tt 1.62   0     0.088 (35)   534.1, 16.1 mV     468.5 mV     380.5 mV     0.076
    tt 1.98   2     0.171 (55)   655.1, 17.1 mV     585.6 mV     506.0 mV     0.130
    ss 1.62   0     0.052 (35)   518.2, 16.2 mV     452.5 mV     396.4 mV     0.023
    ss 1.98   7     0.207 (60)   642.4, 16.0 mV     577.2 mV     517.8 mV     0.066
    ff 1.62   0     0.081 (35)   517.3, 15.6 mV     454.1 mV     364.9 mV     0.059
    ff 1.98   1     0.123 (35)   634.0, 18.2 mV     561.7 mV     497.9 mV     0.103
    sf 1.62   0     0.068 (40)   443.9, 16.7 mV     375.6 mV     298.5 mV     0.052
    sf 1.98   1     0.106 (40)   564.7, 16.6 mV     497.0 mV     422.6 mV     0.085
    fs 1.62   0     0.065 (35)   651.4, 13.7 mV     594.8 mV     362.1 mV     0.018
    fs 1.98   7     0.236 (60)   732.0, 16.3 mV     669.2 mV     561.6 mV     0.219
    ========  ====  ===========  =================  ===========  ===========  ===========

    No sample of the 100,000 failed, so the yield of the 256-bit array is 1
    at every point, at least 0.926 by the rule of three on 10,000 samples,
    and 1 to double precision from the mean and sigma of each point. The
    linear sensitivities agree with the kit's own Monte Carlo at 0.6 V: the
    50-sample record above gives 443.6 and 12.0 mV at ss, 0 C and 416.6 and
    13.7 mV at fs, 70 C, against 446.3 and 10.2 mV and 417.0 and 13.5 mV
    here. The worst ratio over temperature lies between 35 and 60 C, not at
    70 C, because the junctions return a growing share of the rail's current
    to the substrate as the temperature rises. At fs, 1.98 V the model
    reads 0.236 at 60 C against the 0.25 limit, which the transistor-level
    rows judge only at 70 C (0.216 in the CI run of f4e888e). The mismatched
    array's mean leakage is up to 1.74 times the nominal (fs, 1.62 V), which
    raises the rail by up to 29 mV and lowers the ratio.
