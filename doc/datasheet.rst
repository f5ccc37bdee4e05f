Kaoret datasheet
================

Kaoret is a 256-bit SRAM hard macro on SKY130, organized as 16 words of 16
bits, for the sample buffer of a wearable ECG patch. You access it once a
cycle at up to 50 MHz. In sleep the macro keeps its data on a self-biased
virtual ground: the footer that grounds the bitcell sources when the macro is
active turns off, and a trimmed bank of diode-connected nfet_01v8 units holds
the sources near 300 mV, where the array draws a fraction of its idle
leakage. The clock may stop in sleep.

Every figure in this datasheet names the run that made it and says whether it
comes from the yield model, from the schematic, or from the extracted column
and sleep block (with the rest of the macro simulated from its schematic,
each kit standard cell from the kit's cell layout as Magic extracts it).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - periphery, controller, test buffer and substrate
   * - vssa
     - ground
     - array return through the footer and the bank. Tie it to vss outside
       the macro.
   * - clk
     - input
     - The rising edge starts an access. The high phase accesses and the low
       phase precharges.
   * - rst_n
     - input
     - asynchronous controller reset, active low
   * - cs, we
     - input
     - access this cycle, and write rather than read
   * - addr[3:0], din[15:0]
     - input
     - word address and write data, registered at the rising edge
   * - dout[15:0]
     - output
     - read data, held until the next read
   * - sleep
     - input
     - sleep request, sampled at the rising edge
   * - ready
     - output
     - high while accesses are accepted
   * - trim[2:0]
     - input
     - bank code, a base unit plus 3, 6 and 12 units. Code 0 is the weakest
       bank and the highest virtual ground.
   * - test_en
     - input
     - enables the test buffer and closes the test gate. An internal
       pull-down holds it low when it is left open.
   * - vgnd_test
     - analog output
     - the virtual ground through the test buffer. Leave it open in use.

Every input is loaded like one kit buffer input, and every output drives an
inverter input and 5 fF in the benches that characterize it.

Accesses
--------

The controller registers cs, we, addr and din at the rising edge of clk while
ready is high. A write stores din in the addressed word during the high phase.
A read drives the addressed wordline during the high phase until a replica
of the read path has tripped: a replica wordline, driven like a row's from
the same wordline enable and loaded as a drawn wordline, discharges a replica
bitline, loaded as a drawn bitline, through sixteen cells. Its detector ends
the wordline at the rows' drivers, and the sense amplifiers fire two buffers
later on the frozen split. The replica follows the cells over every corner,
and a read swings its bitlines by about 1.5 to 1.6 V at tt. dout changes once in the cycle and then holds until
the next read. The read access row of the electrical table gives the time from the
wordline's rise to the last output bit at ss, 1.62 V and 70 C.

.. figure:: plots/read_waveform.png

   A read of the far row at ss, 1.62 V and 70 C: wordline, both bitlines of
   the far column, the latch's own nodes, sense enable, pre_n and one output,
   from the read_access bench on the extracted column in the CI run of commit
   ba831bd.

Sleep and wake
--------------

Sleep starts at the first rising edge with sleep high and cs low. An access
accepted at the same edge as a sleep request always completes first. The
controller drops ready and turns the footer off, and about 1 ns later the kick
line rises, so the kick capacitor (0.95 pF) lifts the virtual ground above its
settled value. The bank then holds the rail where its current equals the
array's leakage. The wordlines stay low and the bitlines precharged in sleep.
You can stop the clock once ready is low.

To wake the macro, start the clock and hold sleep low at a rising edge. The
footer turns on at that edge and the rail is back within 50 mV of vssa within
the wake time of the electrical table. ready rises at the second rising edge
after the wake edge, and accesses are accepted from then on. The clock must
run for this count.

Production trim
---------------

The bank's code is set once per part at 25 C, with the macro asleep and the
clock stopped. Run it at the supply that the part will use, because a code
trimmed at 1.8 V and held fails the 250 to 350 mV window at 1.62 V and at 1.98
V at some process corners. Drive trim[2:0] from fuses or a register that holds
it through sleep.

1. Write a pattern, enter sleep and raise test_en.
2. Step the code from 0 to 7 in ascending order.
3. At each code, read vgnd_test with a voltmeter of 1 Mohm and 10 pF every
   100 ms until two readings agree within 2 mV, and keep the later one. The
   rail settles with a time constant of tens of milliseconds at a slow part,
   so a reading taken within milliseconds of a code change is high by up to
   130 mV.
4. Keep the code whose reading is nearest 300 mV among the codes that retain
   the pattern (woken and read back without error). On a tie keep the lower
   reading.
5. Reject the part if that reading lies outside 250 to 350 mV, or if no code
   retains the pattern.

kaoret.trim implements the procedure. It refuses a sweep that a tester can get
wrong, naming the cause: readings in volts rather than millivolts, readings
that rise with the code by more than 2 mV, a negative reading, a reading above
the supply, a missing or repeated code, a sweep of one code, and an entry that
is not a code, a reading and a retention flag. A reject is raised as an error,
never returned as a code.

.. figure:: plots/trim_rail.png

   Reading at the test pin against the trim code at 25 C at every process
   corner and both supply ends, from the trim bench on the extracted column
   and sleep block in the CI run of commit ba831bd, with the 250 to 350 mV
   window.

Electrical characteristics
--------------------------

The table below is generated from the sign-off run named in its first line.
Each row runs at the corners that the specification names for it, and the
corner column gives the point of the worst figure. The status words are the
sign-off's: every bench that simulates the array or the macro uses the
extracted netlists of the drawn column and sleep block with the rest of the
macro from its schematic, which the sign-off reports as "schematic". The
retention model row compares the yield model (schematic block runs) with the
array on the extracted column and sleep block. Rows marked stretch are goals
or reported figures rather than limits of the specification.

.. include:: electrical_table.rst

The average supply current at 50 MHz, with each of the 16 words written with
its own value and then read back (din at 0 during reads), was 146.11 uA at tt
in the same run, against 150 uA: the columns 55.24 uA, timing with its replica
50.37 uA, the controller 32.23 uA and the decoder 8.26 uA, with a write
costing 4.90 pJ and a read 5.62 pJ. The kit cells carry their junctions and
wiring, with the capacitance between two of a cell's signal nets tied to
ground, which read the current about 3% low where both views could be run.
A read swings its bitlines by up to about 1.6 V at tt, which the supply
current pays for.

Sleep current of the whole macro
--------------------------------

The retention ratio judges the array's current in vssa. The patch's battery
sees the whole macro's current from vdd, with the periphery (decoder,
timing, sense amplifiers, write drivers, controller and test buffer) still
powered. The periphery's pfets that hold the supply across them in sleep
are high-threshold devices, so the whole macro asleep draws under 1 nA at
tt, 25 C and 13 nA at ff, 70 C. The macro_sleep bench takes it from the sleeping
macro's settled operating point, with the clock stopped, the footer off and
the bank at code 0, for the data-in registers all 0 and all 1. In the CI run
of commit ba831bd, with data 1, the larger:

================  ==========  ========  ==========  ========  ========  ===========  ========  =====
Corner            Macro, vdd  Columns   Controller  Decoder   Timing    Array, vssa  Idle      Ratio
================  ==========  ========  ==========  ========  ========  ===========  ========  =====
tt, 1.8 V, 25 C   0.785 nA    0.191 nA  0.279 nA    0.218 nA  0.094 nA  0.010 nA     0.908 nA  0.86
tt, 1.8 V, 70 C   1.691 nA    0.722 nA  0.453 nA    0.318 nA  0.190 nA  0.040 nA     2.276 nA  0.74
ff, 1.98 V, 70 C  13.11 nA    3.50 nA   3.87 nA     3.93 nA   1.77 nA   0.30 nA      17.04 nA  0.77
================  ==========  ========  ==========  ========  ========  ===========  ========  =====

The project holds these to 10, 40 and 100 nA. Idle is the same macro awake
with the clock stopped and the footer on, and the ratio is sleep over idle:
the periphery, which sleep does not touch, now carries most of the current.
dout holds its last read through sleep and wake, and the first accesses
after ready pass when the macro wakes from its settled sleep at ss, 1.62 V,
0 C and at ff, 1.98 V, 70 C.

Retention yield
---------------

The yield model (kaoret/model.py) predicts the rail of each code, the sleep
and idle currents, the retention ratio and the hold SNM from block runs of one
cell, one bank unit, the off footer and the butterfly against the rail. In the
CI run of commit ba831bd the model bench compared it with the array on the
extracted column and sleep block, at the code that the model's own trim picks
at 25 C:

======  ====  ===========  ===========  ===========  ===========  =======
Corner  Code  Model rail   Array rail   Model sleep  Array sleep  Error
======  ====  ===========  ===========  ===========  ===========  =======
tt      1     270.6 mV     270.8 mV     16.75 pA     16.81 pA     -0.33%
ss      0     372.2 mV     372.6 mV     0.883 pA     0.889 pA     -0.59%
ff      1     260.2 mV     259.3 mV     491.1 pA     487.6 pA     +0.71%
sf      0     307.4 mV     307.4 mV     4.831 pA     4.835 pA     -0.08%
fs      0     76.1 mV      67.3 mV      3.628 pA     3.446 pA     +5.30%
======  ====  ===========  ===========  ===========  ===========  =======

At fs and 70 C the junctions return most of the rail's current to the
substrate, which holds the rail near 70 mV, and only the share that reaches
vssa counts as sleep current.

`make sweeps` runs the model over temperature, every code and 10,000
fixed-seed mismatch samples drawn from the kit's matching constants, at every
process corner and both supply ends. In its run on the working tree before
commit ba18b56 no sample failed at any point, so the
yield of the 256-bit array at the trimmed code is 1, at least 0.926 by the
rule of three on 10,000 samples, and the worst sample's hold SNM at the
trimmed rail is 375.6 mV (sf, 1.62 V, 0 C). The worst retention ratio over 0
to 70 C at the trimmed code is 0.236 (fs, 1.98 V, 60 C). doc/design_notes.rst
holds the whole record of that run.

.. figure:: plots/retention_temperature.png

   Retention ratio at the trimmed code against temperature from the yield
   model (lines, schematic block runs of make sweeps on the working tree
   before commit ba18b56), with the transistor-level figures of the
   retention_current bench (markers, extracted column and sleep block, CI run
   of commit ba831bd).

.. figure:: plots/hold_butterfly.png

   Hold butterfly of the bitcell on a 0.6 V rail at the point of the worst
   hold SNM (sf, 1.62 V, 0 C, mismatch sample 1, 334.6 mV), from the
   sleep_snm bench on the schematic halfcells in the CI run of commit
   ba831bd.

Drawn blocks
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Contents
   * - column
     - 8.00 x 73.57 um
     - 16 bitcells, precharge, sense amplifier and latch, write driver
   * - sleep
     - 33.35 x 24.60 um
     - footer, 22-unit diode bank in three rows with dummies, kick capacitor,
       test gate

Both are drawn with the kit's logic rules and pass DRC in KLayout and Magic
and LVS. The rest of the macro is not drawn yet.

.. figure:: column_layout.png

   The drawn column.

.. figure:: sleep_layout.png

   The drawn sleep block.

Records outside CI
------------------

These runs are kept outside CI, and doc/design_notes.rst gives each one in
full. `make crossings` runs each block's shortest bench where process, supply,
temperature and the passives cross (slow and cold, fast and hot at 1.62 V, ss
devices with low R and C, ff devices with high R and C), and in its run on the
working tree after the CI run of commit ba831bd every figure met its limit,
the smallest kick margin being 51.8 mV with ss devices and low R and C. `make
mismatch` runs the hold SNM over 50 fixed-seed samples at ss and fs, 1.62 V, 0
and 70 C, and every sample cleared the 80 mV limit by more than 280 mV (worst
369.1 mV at fs, 70 C). `make sense-offset` measures the sense amplifier's
offset over 50 samples at every lock corner, 0 and 70 C (worst 24.8 mV, at fs
and 0 C), which the latch's split at the sense enable must exceed by 50 mV,
and `make read-margins` reads the far row at every lock corner at 0 and 70 C.
