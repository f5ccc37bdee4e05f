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

The table below is copied from the CI run of commit 14a68cd on 2026-12-25: `.ci/run` in a fresh
clone with an empty HOME, whose sign-off ended SIGNOFF OPEN (not signed off: the rows below without a
figure are open). The clone had no ../shared beside it, so that run left the lock comparison out. Every figure comes from the schematic, since
nothing is drawn or extracted yet and the yield model is not built. Where gives the corner of the
worst figure; each row runs at the corners that the specification names for it. The rows of the
model and of the controller's flow have no bench yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits lost over a checkerboard and its inverse, each written, slept 2 us from the settled virtual ground, woken and read | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Bits read wrong over 16 alternating writes and reads at 50 MHz, typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Array retention current in sleep over idle current with the footer on, at 70 C, after trim at 25 C | at most 0.25 | 0.1091 |  | ff temp=70 | 0.02427 | 0.1091 | met on the schematic |
| Stretch retention ratio at typical and 70 C | at most 0.1 | 0.0993 |  | tt temp=70 | 0.0993 | 0.0993 | met on the schematic (stretch) |
| Hold SNM of a bitcell at the highest virtual ground of sleep at code 0, every mismatch sample, at 1.62 V, 0 C and 70 C | at least 80 | 334.6 | mV | sf temp=0 vdd=1.62 sample 1 | 334.6 | 457 | met on the schematic |
| Virtual ground read at the test pin after the production trim at 25 C | at least 250, at most 350 | 281.59 | mV | fs temp=25 | 281.59 | 296.65 | met on the schematic |
| Virtual ground at the nominal code before trim at 25 C, reported for its spread, with no limit | no limit | 289.58 | mV | tt temp=25 | 253.68 | 310.82 | measured on the schematic (stretch) |
| Virtual ground within 50 mV of ground after the wake clock edge | at most 20 | 2.5274 | ns | ss | 2.5274 | 2.5274 | met on the schematic |
| Read access from wordline rise to valid output | at most 6 | 3.1334 | ns | ss temp=70 | 3.1334 | 3.1334 | met on the schematic |
| Read access over a fixed-seed mismatch run at 70 C | at most 6 | 3.2778 | ns | ss temp=70 sample 4 | 2.456 | 3.2778 | met on the schematic |
| Read access with the footer against the same column with its footer shorted | at most 10 | 0.011 | % | ss temp=70 | 0.011 | 0.011 | met on the schematic (stretch) |
| Whole macro's average supply current at 50 MHz, alternating write and read | at most 150 | 128.32 | uA | tt | 128.32 | 128.32 | met on the schematic |
| Virtual ground from sleep entry at code 0 to 90% of its settled value, within half an ECG sample period | at most 2000 | 0.002709 | us | sf | 0.0014358 | 0.002709 | met on the schematic |
| Phase margin of the virtual-ground test buffer driving the test pin and the tester's load | at least 60 | 74.072 | deg | ff | 74.072 | 76.426 | met on the schematic |
| Retention current of the yield model against the transistor-level array at the trimmed code | at most 25 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Router violations of the placed and routed controller | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller at 50 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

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

## Building and sign-off

The project needs the sign-off command `signoff`, which is installed on the
build machine and judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which CI prints.

You need ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen,
the klayout Python module and the sky130A PDK under PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | builds every view (the controller's gate-level SPICE, the drawn blocks' GDS and their extraction) and runs the active bench at tt |
| `make check` | builds the views, runs the unit tests with `python3 -m pytest -q tests`, and runs `signoff run` whole on signoff/kaoret.toml and signoff/core.toml |
| `make layout` | draws the column and the sleep block into build/layout |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (a record) |
| `make mismatch` | hold SNM over 50 mismatch samples at ss and fs, 1.62 V, 0 and 70 C (a record) |
| `make sense-offset` | the sense amplifier's offset over 50 mismatch samples at ss and fs, 70 C (a record) |
| `make records` | the open test_en and trim-step records |

`.ci/run` installs what it uses, runs `make check` and prints
signoff/pending. Each simulation of the whole macro holds about 3 GB, so CI
runs as many at once as both the cores and the memory allow (six on the
24 GB, 8-core build machine), and `make check JOBS=N` sets it by hand.

The records kept outside CI, and what they found, are in
doc/design_notes.rst. doc/design_review.rst keeps the review findings and
what covers each.

CI_TIME_PLACEHOLDER

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a SPICE file; cells/kaoret_ctrl.sp is generated from rtl/ |
| rtl/ | the controller in SystemVerilog |
| layout/ | the klayout.db scripts that draw the column and the sleep block |
| benches/ | one ngspice deck or command a bench; benches/macro.py runs the active, wake and read_access decks |
| records/ | configurations for runs kept outside CI |
| kaoret/ | Python package: trim procedure, readout, SNM square, node names, deck builders and ngspice runs |
| scripts/ | the controller's synthesis to SPICE and the layout pictures |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | unit tests, with cases/, fixtures/ and faults/ |
| doc/ | design review, design notes and layout pictures |

The yield model, the controller's OpenROAD flow and the datasheet are not
built yet. signoff/pending lists them.
