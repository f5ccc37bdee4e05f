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
 | NAND  | |  | timing: clock | pre_n, wl_en, se, we_en,   |        |
 | row   | |  | buffers, SE   | footer gate, kick line     |        |
 | dec + | |  | inverter chain|---------+                  |        |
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

The tables below are copied from the CI run of commit e856ad0 on 2026-12-25:
`.ci/run` in a fresh clone placed beside ../shared, with an empty HOME, so the
lock comparison ran (LOCK PASS). signoff/kaoret.toml ended SIGNOFF OPEN, with
every failing item on the pending list, and signoff/core.toml ended SIGNOFF
PASS. The unit tests passed (209). Where gives the corner of the worst figure,
and each row runs at the corners that the specification names for it.

Source says where each figure comes from. Every bench that simulates the
array or the macro uses the extracted netlists of the drawn column and sleep
block, with the rest of the macro (decoder, timing, test buffer, test input
and the controller as kit cells) simulated from its schematic, which is why
signoff's status reads "schematic" for them. The model row compares the yield
model, fitted on schematic block runs, with the array on the extracted column
and sleep block. The supply current at tt misses its limit on the extracted
column and stands in signoff/pending after three recorded attempts
(doc/design_notes.rst). doc/datasheet.rst gives the same table with the
datasheet's plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Bits lost over a checkerboard and its inverse, each written, slept 2 us from the settled virtual ground, woken and read | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column and sleep block, rest schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column and sleep block, rest schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column and sleep block, rest schematic |
| Array retention current in sleep over idle current with the footer on, at 70 C and both supply ends, after trim at 25 C | at most 0.25 | 0.2156 |  | fs temp=70 vdd=1.98 | 0.02202 | 0.2156 | met on the schematic | extracted column and sleep block, rest schematic |
| Stretch retention ratio at typical and 70 C | at most 0.1 | 0.1086 |  | tt temp=70 | 0.1086 | 0.1086 | missed on the schematic (stretch) | extracted column and sleep block, rest schematic |
| Hold SNM of a bitcell at the highest virtual ground of sleep at code 0, every mismatch sample, at 1.62 V, 0 C and 70 C | at least 80 | 334.6 | mV | sf temp=0 vdd=1.62 sample 1 | 334.6 | 457 | met on the schematic | schematic halfcells |
| Virtual ground read at the test pin after the production trim at 25 C, at both supply ends | at least 250, at most 350 | 272.97 | mV | tt temp=25 vdd=1.62 | 272.97 | 319.86 | met on the schematic | extracted column and sleep block, rest schematic |
| Virtual ground at the nominal code before trim at 25 C, at both supply ends, reported for its spread, with no limit | no limit | 215.23 | mV | tt temp=25 vdd=1.62 | 215.23 | 400.07 | measured on the schematic (stretch) | extracted column and sleep block, rest schematic |
| Virtual ground within 50 mV of ground after the wake clock edge | at most 20 | 2.9872 | ns | ss | 2.9872 | 2.9872 | met on the schematic | extracted column and sleep block, rest schematic |
| Read access from wordline rise to valid output | at most 6 | 1.4132 | ns | ss temp=70 | 1.4132 | 1.4132 | met on the schematic | extracted column and sleep block, rest schematic |
| Read access over a fixed-seed mismatch run at 70 C | at most 6 | 1.5254 | ns | ss temp=70 sample 1 | 0.99074 | 1.5254 | met on the schematic | extracted column and sleep block, rest schematic |
| Read access with the footer against the same column with its footer shorted | at most 10 | 0.106 | % | ss temp=70 | 0.106 | 0.106 | met on the schematic (stretch) | extracted column and sleep block, rest schematic |
| Whole macro's average supply current at 50 MHz, alternating write and read | at most 150 | 156.64 | uA | tt | 156.64 | 156.64 | missed on the schematic | extracted column and sleep block, rest schematic |
| Virtual ground from sleep entry at code 0 to 90% of its settled value, within half an ECG sample period | at most 2000 | 0.003149 | us | ss | 0.0015598 | 0.003149 | met on the schematic | extracted column and sleep block, rest schematic |
| Phase margin of the virtual-ground test buffer driving the test pin and the tester's load | at least 60 | 74.072 | deg | ff | 74.072 | 76.426 | met on the schematic | schematic test buffer |
| Retention current of the yield model against the transistor-level array at the trimmed code | at most 25 | 5.168 | % | fs | 0.216 | 5.168 | met on the schematic | model from schematic blocks, against the extracted array |
| Failed checks of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Router violations of the placed and routed controller | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller |
| Worst setup slack of the routed controller at 50 MHz, slow and fast corners, 5% derate | at least 0 | 11.057 | ns | tt | 11.057 | 11.057 | met | routed controller |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 0.1575 | ns | tt | 0.1575 | 0.1575 | met | routed controller |
| Whole macro's vdd current asleep with the clock stopped, periphery included | no limit | 27.09 | nA | tt | 27.09 | 1492 | measured on the schematic (stretch) | extracted column and sleep block, rest schematic |
| Whole macro's vdd current asleep with the clock stopped, periphery included, typical at 70 C | no limit | 173.3 | nA | tt temp=70 | 173.3 | 173.3 | measured on the schematic (stretch) | extracted column and sleep block, rest schematic |
| Array's current in vssa in the same window, still draining the kick, so an upper bound on its settled share | no limit | 0.2494 | nA | tt | 0.2494 | 2.282 | measured on the schematic (stretch) | extracted column and sleep block, rest schematic |

The drawn blocks alone (signoff/core.toml, at tt, ss and ff):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Bitline split 1.5 ns after the far wordline rises, on the extracted column alone | at least 100 | 1641.9 | mV | ss | 1641.9 | 1985 | met | extracted block alone |
| Reads wrong in a write and read of each value on the far row, extracted column alone | at most 0 | 0 | bits | tt | 0 | 0 | met | extracted block alone |
| Footer on-resistance at 50 mV on vgnd, extracted sleep block alone, so that the rail's time constant with 1.4 pF stays under 0.2 ns | at most 140 | 135.49 | ohm | ss | 110.22 | 135.49 | met | extracted block alone |
| Bank current at code 7 over code 0 at 300 mV on vgnd with the footer off, extracted sleep block alone | at least 15, at most 30 | 18.306 |  | ff | 18.306 | 24.045 | met | extracted block alone |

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
read fires the sense amplifiers when a replica bitline, loaded as a drawn
bitline and discharged by two cells, has fallen, and the read's wordline ends
with the sense enable. dout holds until the next read.

Sleep starts at the first rising edge with sleep high and cs low. The
controller drops ready and turns the footer off, and about 1 ns later the kick
line rises and lifts the rail above its settled value. The bank's diodes then
hold the rail where their current equals the array's leakage. A rising edge
with sleep low turns the footer on and drops the kick line, and ready rises at
the second rising edge after it. The clock must run for this count.

Production trim runs at 25 C with the macro asleep. Raise test_en, step the
code from 0 to 7, and read vgnd_test with a voltmeter of 1 Mohm and 10 pF. The
rail settles with a time constant of tens of milliseconds at a slow part, so
accept a reading only when two taken 100 ms apart agree within 2 mV. Keep the
code nearest 300 mV among those that retain the pattern. A part whose best
retaining code reads outside 250 to 350 mV is a reject. `kaoret.trim`
implements this procedure, and refuses a sweep that is not eight codes read in
millivolts, with readings between 0 and the supply that fall as the code rises.

## Drawn core

The column and the sleep block are drawn by short klayout.db scripts in
layout/, with the kit's logic rules, and every bench that uses them simulates
their extracted netlists (capacitance only). The rest of the macro is
simulated from its schematics, with the controller mapped to kit cells.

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
| `make` | builds every view (the controller's gate-level SPICE, the drawn blocks' GDS and their extraction) and runs the test buffer's bench at tt, a run of about a second |
| `make check` | builds the views, runs the unit tests with `python3 -m pytest -q tests`, and runs `signoff run` whole on signoff/kaoret.toml and signoff/core.toml |
| `make layout` | draws the column and the sleep block into build/layout |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (a record) |
| `make mismatch` | hold SNM over 50 mismatch samples at ss and fs, 1.62 V, 0 and 70 C (a record) |
| `make sense-offset` | the sense amplifier's offset over 50 mismatch samples at ss and fs, 70 C (a record) |
| `make records` | the open test_en and trim-step records |
| `make sweeps` | the yield model over 0 to 70 C, every code and 10,000 mismatch samples at every process corner and both supplies (a record) |
| `make datasheet RUN=...` | copies the datasheet's values from the last sign-off and sweeps runs into doc/values, draws doc/plots and writes doc/electrical_table.rst, each naming the run |

`.ci/run` installs what it uses, runs `make check` and prints
signoff/pending. Each simulation of the whole macro holds about 3 GB, so CI
runs as many at once as both the cores and the memory allow (six on the
24 GB, 8-core build machine). `JOBS=N` sets it by hand for `make check` and for
the record targets (`make mismatch JOBS=2`).

The records kept outside CI, and what they found, are in
doc/design_notes.rst. doc/design_review.rst keeps the review findings and
what covers each.

The CI run of e856ad0 took 39.3 minutes of wall time and 195.1 CPU minutes
(191.1 user and 4.0 system) on 8 cores with six simulations at a time,
within the 45-minute and 200 CPU-minute budgets. On 2 cores the same work
would take an estimated 100 minutes, under the 120-minute limit. Each
bench's time in that run, summed over its runs (each run is one ngspice
process at a time, so its wall time is its CPU time, six runs sharing the
machine):

| Bench | Runs | Minutes | Longest run (s) |
|---|---|---|---|
| sleep_retention | 5 | 61.1 | 813 |
| active | 5 | 46.9 | 609 |
| read_access | 13 | 21.3 | 110 |
| trim | 10 | 18.5 | 134 |
| retention_current | 11 | 17.0 | 112 |
| startup | 6 | 9.3 | 107 |
| footer_cost | 1 | 3.7 | 222 |
| model | 5 | 2.3 | 32 |
| wake | 1 | 2.0 | 117 |
| sleep_snm | 80 | 1.0 | 1 |
| flow | 1 | 1.0 | 61 |
| planted faults, after the rows | 3 | 7.8 of wall time | |

The whole-macro transients set the time, and an operating point of the
sleeping array costs about 11 s in this kit, so the trim and retention
sweeps spend most of their time in operating points (doc/design_notes.rst,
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
