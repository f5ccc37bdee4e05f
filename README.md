# Kaoret

Kaoret is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130 for the
sample buffer of a wearable ECG patch. In sleep its bitcell array keeps its data
on a self-biased virtual ground (SBVR): an nfet_01v8 footer grounds the array
when it is active, and a binary-weighted bank of diode-connected nfet_01v8
strings, selected by a 3-bit trim code, holds the virtual ground in sleep. The
array then draws a fraction of its idle leakage.

```
 clk cs we addr din sleep rst_n                        trim[2:0] test_en
  |                                                        |        |
 +v--------------------+ ready                             |        |
 | controller (SV, as  |------>                            |        |
 | kit cells in SPICE) |                                   |        |
 +-+-------+------+----+                                   |        |
   |addr_q |din_q |access, we_q, footer_en, kick           |        |
 +-v-----+ |  +---v-----------+                            |        |
 | NAND  | |  | timing: clock,| pre_n, wl_en, se, iso,     |        |
 | row   | |  | replica bit-  | we_en, footer gate, kick   |        |
 | dec + | |  | line = kill_n |---------+                  |        |
 | WL drv| |  +---------------+         |                  |        |
 +---+---+ |                            |                  |        |
     |wl[15:0]                          |                  |        |
 +---v-----v----------------------------v--+  +------------v--------v----+
 | 16 columns: 6T bitcells on bl/blb,      |  | sleep block: footer,      |
 | precharge, sense amp and latch, write   |  | diode bank (base, 1, 2, 4)|
 | driver; cell sources on vgnd -----------+--+ kick capacitor, test gate |
 +---+-------------------------------------+  +---+------------+---------+
     | dout[15:0]                  vssa <- footer, bank   | test bus
                                               +----------v---------+
                                               | test buffer (OTA   |
                                               | follower) + gate   |---> vgnd_test
                                               +--------------------+
```

## Results

The tables below hold the results of the CI run of commit ba831bd on
2026-12-27, and `make datasheet` rewrites them, with doc/electrical_table.rst,
from a later run. That run was `.ci/run` in a fresh clone placed beside
../shared, with an empty HOME, so the lock comparison ran (LOCK PASS). The unit
tests passed (275), signoff/kaoret.toml ended SIGNOFF PASS with every row met
at its corners and the three planted faults caught, and signoff/core.toml
ended SIGNOFF PASS with its three planted faults caught. The run took 33.3
minutes of wall time and 188.1 CPU minutes on 8 cores, over the 30 minutes
and the 150 CPU minutes that a two-core machine needs (Building and
sign-off). Only SIGNOFF PASS is signed off, and signoff/pending lists what
that run left open: the missed stretch retention ratio at tt, 70 C, two parts
of the sleep-current work that are not built, and the CI time.

Where gives the corner of the worst figure, and each row runs at the corners
that the specification names for it. The read path's printed rows (the far
wordline's peak, the splits and the lowest bitline) run at ss and 70 C in
CI, and `make read-margins` prints them at every lock corner at 0 and 70 C
(doc/design_notes.rst, Read margins, a record run on the working tree before
that CI run): the weak column's latch split was at least 649.3 mV, against
the 74.8 mV that the worst sense offset needs, and every far wordline
reached its full supply.

Source says where each figure comes from. Every bench that simulates the array
or the macro uses the extracted netlists of the drawn column and sleep block,
with the rest of the macro (decoder, timing with its replica, test buffer,
test input and the controller as kit cells) simulated from its schematic,
which is why signoff's status reads "schematic" for them. Every kit standard
cell in those benches is the kit's own cell layout as Magic extracts it, with
its junctions and its wiring, and each net of the controller carries an
estimated wire load. The model row compares the yield model, fitted on
schematic block runs, with the array on the extracted column and sleep
block. The supply current at tt, with each of the 16 words written with its
own value and then read back (din at 0 during reads), is 146.11 uA against
150 uA, split by block into the array's columns (55.24 uA), timing with its
replica (50.37 uA), the controller (32.23 uA), the decoder (8.26 uA), and the
sleep block and test path (under 0.02 uA each), and a write cost 4.90 pJ and
a read 5.62 pJ. The kit cells' capacitance between two signal nets is tied to
ground at both ends, because with it coupled ngspice did not converge in the
macro, and over 100 ns where both views ran that view read the supply
current about 3% below the coupled one (doc/design_notes.rst, Supply current
by block), so the figure carries about that much uncertainty. The test path's
0.013 uA is the drift of the unpowered test buffer's nodes, which the macro
benches start at 0 V (doc/design_notes.rst, Simulation cost).

The whole macro asleep, from its settled operating point with the data-in
registers all 0 and all 1 (macro_sleep, the same CI run), drew at most
0.785 nA from vdd at tt, 25 C, 1.691 nA at tt, 70 C and 13.11 nA at ff,
1.98 V, 70 C, against the project's 10, 40 and 100 nA, beside 0.010, 0.040
and 0.30 nA in the array's own return (vssa). Its split by block is in
doc/datasheet.rst, with the same tables and the datasheet's plots.

<!-- generated by scripts/datasheet_table.py from spec/table.md and spec/values.csv of the CI run of commit ba831bd, by make datasheet; do not edit -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Bits lost over a checkerboard and its inverse, each written, slept 2 us from the settled virtual ground, woken and read | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Array retention current in sleep over idle current with the footer on, at 70 C and both supply ends, after trim at 25 C | at most 0.25 | 0.2155 |  | fs temp=70 vdd=1.98 | 0.02199 | 0.2155 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Stretch retention ratio at typical and 70 C | at most 0.1 | 0.1085 |  | tt temp=70 | 0.1085 | 0.1085 | missed on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Hold SNM of a bitcell at the highest virtual ground of sleep at code 0, every mismatch sample, at 1.62 V, 0 C and 70 C | at least 80 | 334.6 | mV | sf temp=0 vdd=1.62 sample 1 | 334.6 | 457 | met on the schematic | schematic halfcells |
| Virtual ground read at the test pin after the production trim at 25 C, run at the part's own supply, at both supply ends | at least 250, at most 350 | 273.15 | mV | tt temp=25 vdd=1.62 | 273.15 | 319.84 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Virtual ground at the nominal code before trim at 25 C, at both supply ends, reported for its spread, with no limit | no limit | 215.12 | mV | tt temp=25 vdd=1.62 | 215.12 | 400.08 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Virtual ground within 50 mV of ground after the wake clock edge | at most 20 | 4.3733 | ns | ss | 4.3733 | 4.3733 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Read access from wordline rise to valid output | at most 6 | 2.0408 | ns | ss temp=70 | 2.0408 | 2.0408 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Read access over a fixed-seed mismatch run at 70 C | at most 6 | 2.1778 | ns | ss temp=70 sample 1 | 1.4917 | 2.1778 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Read access with the footer against the same column with its footer shorted | at most 10 | 0.334 | % | ss temp=70 | 0.334 | 0.334 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's average supply current at 50 MHz, alternating write and read | at most 150 | 146.11 | uA | tt | 146.11 | 146.11 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Virtual ground from sleep entry at code 0 to 90% of its settled value, within half an ECG sample period | at most 2000 | 0.0044692 | us | ss | 0.0021466 | 0.0044692 | met on the schematic | extracted column, sleep block and kit cells, rest schematic |
| Phase margin of the virtual-ground test buffer driving the test pin and the tester's load | at least 60 | 74.072 | deg | ff | 74.072 | 76.426 | met on the schematic | schematic test buffer |
| Retention current of the yield model against the transistor-level array at the trimmed code | at most 25 | 5.3 | % | fs | 0.083 | 5.3 | met on the schematic | model from schematic blocks, against the extracted array |
| Failed checks of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Router violations of the placed and routed controller | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller |
| Worst setup slack of the routed controller at 50 MHz, slow and fast corners, 5% derate | at least 0 | 11.059 | ns | tt | 11.059 | 11.059 | met | routed controller |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 0.2369 | ns | tt | 0.2369 | 0.2369 | met | routed controller |
| Peak of the far row's wordline in its read | no limit | 1633.7 | mV | ss temp=70 | 1633.7 | 1633.7 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Widest bitline split of a read when the sense enable crosses 0.3 V | no limit | 1359.8 | mV | ss temp=70 | 1359.8 | 1359.8 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Signed split of the weak far cell's latch when the sense enable crosses 0.3 V, positive toward the stored data | no limit | 749.82 | mV | ss temp=70 | 749.82 | 749.82 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Lowest bitline voltage over the two reads of read_access | no limit | 243.82 | mV | ss temp=70 | 243.82 | 243.82 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Array with its sixteen columns, share of the supply current | no limit | 55.238 | uA | tt | 55.238 | 55.238 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Timing with its replica, share of the supply current | no limit | 50.37 | uA | tt | 50.37 | 50.37 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Row decoder, share of the supply current | no limit | 8.2554 | uA | tt | 8.2554 | 8.2554 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Controller, share of the supply current | no limit | 32.229 | uA | tt | 32.229 | 32.229 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Test input and buffer, share of the supply current | no limit | 0.013212 | uA | tt | 0.013212 | 0.013212 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Sleep block, share of the supply current | no limit | 0.0015142 | uA | tt | 0.0015142 | 0.0015142 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Energy of a write cycle from vdd | no limit | 4.9005 | pJ | tt | 4.9005 | 4.9005 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Energy of a read cycle from vdd | no limit | 5.6192 | pJ | tt | 5.6192 | 5.6192 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Slowest cell flip of the 16 writes, from the clock edge | no limit | 1.936 | ns | tt | 1.4075 | 3.2662 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's vdd current asleep in its settled state (operating point, clock stopped, footer off, code 0), the larger of data-in registers all 0 and all 1, typical and 25 C | at most 10 | 0.7851 | nA | tt | 0.7851 | 0.7851 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's vdd current asleep in its settled state (operating point, clock stopped, footer off, code 0), the larger of data-in registers all 0 and all 1, typical and 70 C | at most 40 | 1.691 | nA | tt temp=70 | 1.691 | 1.691 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's vdd current asleep in its settled state (operating point, clock stopped, footer off, code 0), the larger of data-in registers all 0 and all 1, fast corner | at most 100 | 13.11 | nA | ff | 13.11 | 13.11 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's settled vdd current asleep, the larger of data-in registers all 0 and all 1, over its current awake and idle with the clock stopped and the same data, typical and 25 C | no limit | 0.8648 |  | tt | 0.8648 | 0.8648 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's settled vdd current asleep, the larger of data-in registers all 0 and all 1, over its current awake and idle with the clock stopped and the same data, typical and 70 C | no limit | 0.743 |  | tt temp=70 | 0.743 | 0.743 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Whole macro's settled vdd current asleep, the larger of data-in registers all 0 and all 1, over its current awake and idle with the clock stopped and the same data, fast corner | no limit | 0.7697 |  | ff | 0.7697 | 0.7697 | measured on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Bits wrong in a read, a write and its read back, the first accesses after ready, woken from the sleeping macro's settled state | at most 0 | 0 | bits | ss | 0 | 0 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |
| Output bits that change between the sleep request and the first read after the wake, over both sleeps of data_retention | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) | extracted column, sleep block and kit cells, rest schematic |

The drawn blocks alone (signoff/core.toml, at tt, ss and ff):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Bitline split 1.5 ns after the far wordline rises, on the extracted column alone | at least 100 | 1649.7 | mV | ss | 1649.7 | 1996.1 | met | extracted block alone |
| Reads wrong in a write and read of each value on the far row, extracted column alone | at most 0 | 0 | bits | tt | 0 | 0 | met | extracted block alone |
| Footer on-resistance at 50 mV on vgnd, extracted sleep block alone, so that the rail's time constant with 1.4 pF stays under 0.2 ns | at most 140 | 135.49 | ohm | ss | 110.22 | 135.49 | met | extracted block alone |
| Bank current at code 7 over code 0 at 300 mV on vgnd with the footer off, extracted sleep block alone | at least 15, at most 30 | 18.291 |  | ff | 18.291 | 23.999 | met | extracted block alone |

<!-- end of the generated tables -->

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | periphery, controller, test buffer and substrate |
| vssa | ground | array return through the footer and the bank. Tie it to vss outside the macro. |
| clk | input | The rising edge starts an access. The high phase accesses, the low phase precharges. |
| rst_n | input | asynchronous controller reset, active low |
| cs, we | input | access this cycle, and write rather than read |
| addr[3:0], din[15:0] | input | word address and write data, registered at the rising edge |
| dout[15:0] | output | read data, held until the next read |
| sleep | input | sleep request, sampled at the rising edge |
| ready | output | high while accesses are accepted |
| trim[2:0] | input | bank code: a base unit plus 3, 6 and 12 units. Code 0 is the weakest bank and the highest virtual ground, and code 1 is the nominal code before trim. |
| test_en | input | enables the test buffer and closes the test gate. An internal pull-down holds it low when it is left open. |
| vgnd_test | analog output | the virtual ground through the test buffer. Leave it open in use. |

## Operation

An access takes one clock cycle of 20 ns. The controller registers cs, we,
addr and din at the rising edge while ready is high. An access accepted while
ready is high always completes, even when sleep is high at the same edge. A
read's wordline ends from a replica of the read path: a replica wordline,
driven from the rows' own wordline enable through a copy of a row's NAND4 and
driver and loaded as a drawn wordline, discharges a replica bitline, loaded as
a drawn bitline, through sixteen cells. When the replica bitline falls, its
detector drives the kill line at the rows' wordline drivers. The sense
amplifiers fire two buffers later on the frozen split, and dout holds until
the next read. The data-in registers load only on writes,
through a kit clock gate, and the sleep sequencer's two state registers
are clocked only while a sleep is requested or under way.

Sleep starts at the first rising edge with sleep high and cs low. The
controller drops ready and turns the footer off, and about 1 ns later the kick
line rises and lifts the rail above its settled value. The bank's diodes then
hold the rail where their current equals the array's leakage. A rising edge
with sleep low turns the footer on and drops the kick line, and ready rises at
the second rising edge after it. The clock must run for this count.

Every block stays on vdd in sleep. The column's pfets that hold the full
supply across them asleep (the sense inverters, the output latch, the dout
buffer and the data inverter) are high-threshold devices, so the periphery
leaks nanoamperes rather than microamperes, and dout holds its last read
through sleep and wake.

Production trim runs at 25 C, at the supply that the part will use, with the
macro asleep. Raise test_en, step the code from 0 to 7, and read vgnd_test
with a voltmeter of 1 Mohm and 10 pF. The rail settles with a time constant of
tens of milliseconds at a slow part, so accept a reading only when two taken
100 ms apart agree within 2 mV. Keep the code nearest 300 mV among those that
retain the pattern. A part whose best retaining code reads outside 250 to 350
mV is a reject. `kaoret.trim` implements this procedure. It takes the part's
supply as a required argument, and refuses a sweep that is not eight codes
read in millivolts, with readings between 0 and the supply that fall as the
code rises, or whose span over the eight codes is under 40 mV, far below the
121 mV that the bank spans at its narrowest corner and supply.

## Drawn core

The column and the sleep block are drawn by short klayout.db scripts in
layout/, with the kit's logic rules, and every bench that uses them simulates
their extracted netlists (capacitance only). The rest of the macro is
simulated from its schematics, with the controller mapped to kit cells.
Every kit standard cell is the kit's own cell layout as Magic extracts it,
with the capacitance between two of its signal nets tied to ground at both
ends (`make kitcells`, doc/design_notes.rst, Supply current by block), and
each net of the controller carries an estimated wire load.

| Block | Size | Picture |
|---|---|---|
| column: 16 bitcells, precharge, sense amplifier and write driver | 8.00 x 73.57 um | doc/column_layout.png |
| sleep block: footer, 22-unit diode bank in three rows with dummies, 0.95 pF kick capacitor, test gate | 33.35 x 24.60 um | doc/sleep_layout.png |

signoff/core.toml checks both blocks: DRC in the kit's KLayout deck and in
Magic, LVS, extraction, and one row of each block alone at tt, ss and ff
(the column's bitline split and reads, the footer's on-resistance and the
bank's span). A planted layout fault, tests/faults/column_tap_on_vgnd.patch,
must fail its LVS.

## Yield model and controller flow

kaoret/model.py predicts the sleeping array from block runs of one cell in
each state, one bank unit on and off, the off footer and the hold butterfly,
all against the rail. The model bench runs those blocks at each locked corner
and compares the model's sleep current with the array on the extracted
column and sleep block, and `make sweeps` runs the model over temperature,
every code and 10,000 mismatch samples (doc/design_notes.rst). A footer
drawn on the low-threshold flavour, tests/faults/footer_lvt.patch, must fail
the model row. The controller is placed, routed and timed by the stock
OpenROAD flow on sky130hd (flow/README.md), whose own `make lvs` fails as
installed and is not counted.

## Building and sign-off

The project needs the sign-off command `signoff`, which is installed on the
build machine and judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which CI prints.

You need ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen,
the klayout Python module, the sky130A PDK under PDK_ROOT, and
OpenROAD-flow-scripts with its sky130hd platform under FLOW_HOME, which the
flow bench runs on the controller (flow/README.md). The Python packages are
listed in requirements.txt.

| Command | What it does |
|---|---|
| `make` | builds every view (the controller's gate-level SPICE, the drawn blocks' GDS and their extraction, the kit cells' extraction) and runs the test buffer's bench at tt, a run of about a second |
| `make check` | builds the views, runs the unit tests with `python3 -m pytest -q tests`, and runs `signoff run` whole on signoff/kaoret.toml and signoff/core.toml |
| `make layout` | draws the column and the sleep block into build/layout |
| `make kitcells` | extracts every kit cell that the macro uses from the kit's layouts into build/kitcells |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (a record) |
| `make mismatch` | hold SNM over 50 mismatch samples at ss and fs, 1.62 V, 0 and 70 C (a record) |
| `make sense-offset` | the sense amplifier's offset over 50 mismatch samples at every lock corner, 0 and 70 C (a record) |
| `make read-margins` | read_access at every lock corner at 0 and 70 C: the far wordline's peak, the splits and the lowest bitline (a record) |
| `make supply-fast` | the active bench at the fast corner, 1.98 V and 0 C, where switching costs most (a record) |
| `make sleep-current` | at typical, 25 and 70 C, and at fast, 70 C: the startup bench's sleeping macro by block in a window after the clock stops, one settled column by device and the timing block by driver, and one header finger's off-current (a record) |
| `make records` | the open test_en and trim-step records |
| `make sweeps` | the yield model over 0 to 70 C, every code and 10,000 mismatch samples at every process corner and both supplies (a record) |
| `make datasheet RUN=...` | copies the datasheet's values from the last sign-off and sweeps runs into doc/values, draws doc/plots, and writes doc/electrical_table.rst and the README's tables of results from one reading of the run, each naming the run's commit and the make target |

`.ci/run` installs what it uses, runs `make check` and prints
signoff/pending. Each simulation of the whole macro holds about 3 GB, so CI
runs as many at once as both the cores and the memory allow (six on the
24 GB, 8-core build machine). `JOBS=N` sets it by hand for `make check` and for
the record targets (`make mismatch JOBS=2`).

The records kept outside CI, and what they found, are in
doc/design_notes.rst. doc/design_review.rst keeps the review findings and
what covers each.

The CI run of ba831bd took 33.3 minutes of wall time and 188.1 CPU minutes
(185.3 user and 2.7 system, from the script's own `times`), with six
simulations at a time on 8 cores, over the 30 minutes and 150 CPU minutes
that a two-core machine needs, and signoff/pending lists the miss. signoff's
spec check of signoff/kaoret.toml took 1868 s of wall time and its planted
faults 96 s, and signoff/core.toml took under 10 s. Each bench's time in that
run, summed over its runs from their folders' file times (each run is one
ngspice process at a time, so its wall time is its CPU time, six runs sharing
the machine):

| Bench | Runs | Minutes | Longest run (s) |
|---|---|---|---|
| sleep_retention | 5 | 79.6 | 1023 |
| active | 5 | 54.4 | 737 |
| read_access | 13 | 11.8 | 74 |
| trim | 10 | 9.1 | 64 |
| retention_current | 11 | 6.8 | 41 |
| macro_sleep | 3 | 5.6 | 118 |
| startup | 5 | 4.5 | 56 |
| wake_settled | 2 | 3.9 | 124 |
| footer_cost | 1 | 1.7 | 101 |
| model | 5 | 1.5 | 23 |
| sleep_snm | 80 | 1.5 | 2 |
| flow | 1 | 1.2 | 72 |
| wake | 1 | 0.9 | 53 |
| test_buffer, logic | 6 | under 0.1 | 0 |
| planted faults, after the rows | 3 | 1.6 of wall time | |

Every kit cell is extracted now, and each whole-macro run takes about half as
long again as on the kit's plain cells: the CI run of 2645a02, before that
view, took 23.5 minutes and 134.2 CPU minutes, sleep_retention 52.3 and
active 38.0 of them. The Makefile runs ngspice with its heap on transparent
huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`), which cut the CPU time
of a whole-macro run by about a tenth with the same figures, and the mismatch
samples of read_access time the read without the latch split, which the
nominal run still prints. The time of a run moves by up to 15% with the load
on the machine, and the two whole-macro transients, active and
sleep_retention, take about seventy percent of it (doc/design_notes.rst,
Simulation cost).

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a SPICE file; cells/kaoret_ctrl.sp is generated from rtl/ |
| rtl/ | the controller in SystemVerilog |
| layout/ | the klayout.db scripts that draw the column and the sleep block |
| benches/ | one ngspice deck or command a bench; benches/macro.py runs the active, wake and read_access decks |
| records/ | configurations for runs kept outside CI |
| kaoret/ | Python package: trim procedure, yield model, kit mismatch figures, readout, SNM square, node names, deck builders and ngspice runs |
| flow/ | the controller's OpenROAD configuration and the script that runs it |
| scripts/ | the controller's synthesis to SPICE, the layout pictures, and the datasheet's values, plots and table |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | unit tests, with cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, design notes, plots and the values behind them |
