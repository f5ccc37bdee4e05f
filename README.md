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

RESULTS_TABLE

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
| trim[2:0] | input | bank code. Code 0 is the weakest bank and the highest virtual ground. |
| test_en | input | enables the test buffer and closes the test gate. An internal pull-down holds it low when it is left open. |
| vgnd_test | analog output | the virtual ground through the test buffer. Leave it open in use. |

## Operation

An access takes one clock cycle of 20 ns. The controller registers cs, we,
addr and din at the rising edge while ready is high. An access accepted while
ready is high always completes, even when sleep is high at the same edge.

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
code nearest 300 mV among those that retain the pattern. `kaoret.trim`
implements this procedure.

## Building and sign-off

The project needs the sign-off command `signoff`, which is installed on the
build machine and judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which CI prints.

You need ngspice 45, Yosys with read_slang, Icarus Verilog and the sky130A PDK
under PDK_ROOT. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds every view (the controller's gate-level SPICE and the generated bench decks) and runs the main job, the active bench at tt |
| `make check` | builds the views, runs the unit tests with `python3 -m pytest -q tests`, and runs `signoff run -j 6 signoff/kaoret.toml` whole |

`.ci/run` installs what it uses, runs `make check` and prints signoff/pending.
Each simulation of the whole macro holds about 3 GB, so the sign-off runs six
at a time (`make check JOBS=N` changes that).

CI_TIME

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a SPICE file; cells/kaoret_ctrl.sp is generated from rtl/ |
| rtl/ | the controller in SystemVerilog |
| benches/ | one ngspice deck or command a bench; active, wake and read_access are generated by scripts/write_benches.py |
| records/ | configurations for runs kept outside CI (`make records`) |
| kaoret/ | Python package: trim procedure, readout, SNM square, ngspice runs |
| scripts/ | the controller's synthesis to SPICE and the bench writer |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests, with cases/, fixtures/ and faults/ |
| doc/ | design review and design notes |

The yield model, the layout of the column and the sleep block, and the
controller's OpenROAD flow are not built yet. signoff/pending lists them.
