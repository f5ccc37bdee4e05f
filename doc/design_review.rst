Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no
simulation. A second review worked three further cases through the plan. A
third review read the first build against its netlists and its runs at the
supply ends that the first limits left out, and read the plan for corners,
trim and the drawn core (findings 15 to 27). A fourth review read the plan for a
read that stops at the sense enable and for the supply current by block
(findings 28 to 32). A fifth review read the read path whose replica led
the rows by a logic delay, with its far-row read at fs, 1.62 V, 70 C, and
the plan for a replica that copies the read path (findings 33 to 36). A
sixth review read the plan to cut the sleeping macro's current (findings 37
to 41). Finding 42 came from a run of the active bench on the extracted kit
cells. This
table keeps every finding, the fix that the design
carries, and the test or run that covers it. Severity is serious where a row of the specification would be
missed or mismeasured, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A footer sized over every pull-down of the array (W/L near 12,000) leaks
       10 to 280 times the sleeping array's current, so the rail sits near 20 mV
       and no code reaches 250 mV.
     - serious
     - The footer is sized over the 16 read paths of one row, W/L of 45
       (6.72/0.15). Its share of the sleep current is printed.
     - rows retention_ratio and vgnd_trimmed; retention_current prints
       footer_share
   * - 2
     - Leakage alone takes 0.1 to 0.6 s to lift a 0.6 to 1.4 pF rail at the
       cold corners, far beyond the 2 ms start-up limit.
     - serious
     - A 0.6 pF MIM kick capacitor from the kick line lifts the rail at sleep
       entry. The timing block delays the kick about 1 ns behind the footer
       edge in both directions.
     - rows vgnd_startup and data_retention (which refuses a figure unless the
       kick lands at or above the settled rail); wake_settle for the negative
       kick
   * - 3
     - A passive test gate loaded by a 10 pF voltmeter pulls the rail down, so
       every code reads low.
     - serious
     - The test gate feeds a gate-input OTA follower that drives the pin
       through its own transmission gate, powered only in test mode.
     - rows vgnd_trimmed and test_buffer_stability
   * - 4
     - ngspice's default gmin puts about 1 pA on each junction of the sleeping
       rail, as large as the signal.
     - serious
     - gmin and abstol are 1e-15 for every bench. The trim and
       retention_current benches rerun with gmin ten times lower and refuse a
       figure if the rail moves over 2 mV or a current over 2%. A command fails
       when ngspice's log shows the transient fallback of an operating point.
     - benches trim and retention_current; tests/test_readout.py
   * - 5
     - SNM from a test cell on the self-biased rail lifts that rail during the
       sweep, and a .dc sweep ignores .ic, so the stored state is undefined.
     - serious
     - Butterfly of two open-loop halfcells on a bench source above the
       highest sleep rail. kaoret/snm.py takes the largest square of each lobe.
     - row hold_snm_sleep; tests/test_snm.py
   * - 6
     - Equation (3) of the SBVR reference gives a negative W/L at a 300 mV rail,
       and one minimum diode is far stronger than the whole bank needs.
     - serious
     - One bank in the sleep block. Each unit is a string of two diode-connected
       nfet_01v8, sized from the weak-inversion balance in the design notes.
     - rows vgnd_trimmed and vgnd_untrimmed
   * - 7
     - The installed kit's sf section is fast N and slow P, and fs the reverse.
       A cell sized at sf shows a ratio near 1 at fs and 70 C.
     - serious
     - fs is run hot and sf cold. The pull-up has a 0.5 um channel, which cuts
       its leakage at fs and 70 C, and read access under mismatch runs at ss
       and fs.
     - rows retention_ratio at fs and 70 C, read_access_mismatch at fs
   * - 8
     - An .ic on every storage node holds each low node at 0 V and pins the
       rail to vssa.
     - serious
     - .ic on high nodes only, .nodeset on low nodes.
     - benches trim, retention_current and read_access
   * - 9
     - The first CPU budget was twice the 30-minute aim on 8 cores.
     - serious
     - The trim judges retention from operating points, data_retention runs
       the full transient at code 0 only, the clock stops during the 2 us
       sleeps, and the faults aim at rows run at one corner.
     - CI wall time in the README
   * - 10
     - A controller simulated as RTL draws nothing from vdd.
     - minor
     - Yosys maps the controller to sky130_fd_sc_hd and every bench runs that
       netlist as transistors.
     - row supply_current
   * - 11
     - An open test_en floats to mid-rail and closes the test gate onto a pin
       that a board may tie to vss.
     - minor
     - A long-channel pull-down holds test_en low inside the macro, and the
       test buffer separates the pin from the rail.
     - one retention_current run with test_en undriven, outside CI
   * - 12
     - A write and a sleep request at the same edge have no defined outcome. A
       controller that sleeps drops the last sample without telling the host.
     - serious
     - An access accepted while ready is high always completes. Sleep starts at
       the first later edge with cs low.
     - logic bench (case and planted fault ctrl_sleep_drops_write); the data
       retention bench writes each pattern's last word with sleep at the same
       edge, sleeps, wakes and reads every word
   * - 13
     - A predecoder that aliases addresses passes benches that write a word and
       read it straight back, or that store a pattern depending only on addr[0].
     - serious
     - The active bench writes a distinct word to every address, then reads all
       16 again after the alternating cycles. The supply current is averaged
       over the first 32 cycles only.
     - rows function and function_typical
   * - 14
     - A tester that reads each code within milliseconds sees a rail still
       falling from the kick (time constant about 36 ms at a slow part) and
       keeps too strong a bank.
     - serious
     - The production procedure steps codes 0 to 7 and accepts a reading only
       when two taken 100 ms apart agree within 2 mV.
     - kaoret/trim.py settled_reading and its tests; one transient code step
       at ss and 25 C, recorded outside CI (make trim-settling)

   * - 15
     - The first lock ran each process corner at one supply. At ss, 1.98 V and
       25 C the strongest code of the first bank read 350.7 mV at the pin, over
       the 350 mV limit.
     - serious
     - Every process corner runs at 1.62 and 1.98 V in the trim and retention
       rows, with the bank rebuilt (next row).
     - rows vgnd_trimmed, vgnd_untrimmed and retention_ratio at ten points
   * - 16
     - One e-fold of bank strength moves the rail by about 46 mV, not 78 mV,
       because the array's leakage falls as the rail rises. With the first base
       string about 15 times too weak, no unit width met both the range and the
       100 mV step.
     - serious
     - 22 identical units of two 3.2 um diodes, a base of one unit and weights
       of 3, 6 and 12, sized from DC sweeps of the array and one unit at all
       ten points (design notes).
     - trim at ten points, which prints the largest adjacent step
   * - 17
     - Centring the trim at the high supply lowers the rail there, and a bank
       three times stronger carries about 1.6 times the sleep current, so the
       ratio at ss and tt, 1.98 V and 70 C approaches 0.25.
     - serious
     - retention_current prints the sleep current by device class from the
       schematic at the settled rail, so that the pull-ups' share is visible.
     - row retention_ratio at ten points; the class split printed by
       retention_current
   * - 18
     - A layout key alone changes nothing while the benches include
       cells/column.sp by path, and the extracted column renames x1/n to x1_n,
       so every .ic names nothing and the array starts metastable.
     - serious
     - Column and sleep block are listed with their layout keys. Every storage
       node goes through kaoret.nodes, which checks the name against the
       simulated netlist. The macro benches write their own decks, because
       signoff rewrote the flat names of a plain deck into names that do not
       exist.
     - tests/test_nodes.py; every command bench checks its names at run time
   * - 19
     - A read holds its wordline for the whole high phase, so every read swings
       one bitline fully, at 1.44 uA per fF of bitline.
     - serious
     - The wordline of a read ends a fixed delay after the sense enable.
     - row supply_current on the extracted column
   * - 20
     - CI took 51 minutes before the second supply, the analog configuration
       and the extracted column were added.
     - serious
     - The trim sweep leaves the unpowered test buffer off the bus, which
       keeps each operating point out of gmin stepping. The low-gmin check
       reruns only the printed codes, and the parallel runs follow the cores
       and memory present.
     - CI wall and CPU time in the README
   * - 21
     - The trim picker returned a code for readings in volts, rising readings,
       negative readings, a sweep of one code, and a part whose best code lies
       outside the window.
     - serious
     - kaoret.trim refuses each with an error naming the cause, and rejects a
       part whose best retaining code reads outside 250 to 350 mV.
     - tests/test_trim.py
   * - 22
     - A folded footer extracts as fingers, and a finger width can fall in
       another model bin. LVS merges parallel devices, so a netlist that cannot
       simulate would pass the layout checks.
     - minor
     - The footer is drawn as two 3.36 um fingers, which simulate at every
       corner, and the schematic writes the same two devices.
     - wake and retention_current on the extracted sleep block; the footer
       comparison in the design notes
   * - 23
     - The test bus carries about 130 fF of buffer input gate, so closing the
       gate moves the rail by about 20 mV.
     - minor
     - The production rule's 100 ms settling absorbs the step.
     - the trim-settling record (make trim-settling)
   * - 24
     - The drawn vgnd mesh adds capacitance to the rail, so a kick that cleared
       the schematic's rail could land below the settled value.
     - minor
     - startup and sleep_retention print the kick's margin over the settled
       code 0 rail.
     - startup and sleep_retention on the extracted blocks
   * - 25
     - The sleeping macro draws about 160 nA from vdd at tt and 70 C, against
       picoamperes in the array, so the periphery sets the macro's sleep
       current.
     - minor
     - macro_sleep prints the macro's vdd current asleep from its settled
       operating point, by block and with the array's own current in vssa,
       at tt 25 and 70 C and ff 70 C, with the data-in registers all 0 and
       all 1.
     - stretch rows macro_sleep_current, macro_sleep_current_hot and
       macro_sleep_current_fast; the datasheet's sleep-current table
   * - 26
     - benches/ and scripts/ imported each other, so a change to a deck builder
       had no single home.
     - minor
     - The deck builders live in the kaoret package, and the command benches
       share one entry wrapper.
     - the tree
   * - 27
     - At ss and fs, 70 C the bitlines had split by 1.64 V when the sense
       enable rose, so the access time was the sense-enable chain's.
     - serious
     - A replica bitline, loaded as a drawn bitline, fires the sense enable,
       and a read's wordline ends with it.
     - read_access printing the split at the sense enable; rows read_access,
       function and supply_current
   * - 28
     - Every read at ss, 1.62 V, 0 C would fail once the sense enable fires at
       75 to 250 mV of bitline split, because the latch's own nodes trail the
       bitlines through the isolation devices, the offset record held only ss
       and fs at 70 C, and a 0.5 ns step once resolved a 40 mV latch split
       backwards.
     - serious
     - The sense enable follows the kill by two buffers, so the latch's nodes
       catch up with the frozen split before the isolation closes. read_access
       reads a cell whose access devices are 4 sigma weak and prints the
       latch's split, judged against make sense-offset at every lock corner,
       0 and 70 C, plus 50 mV. Breakpoints force fine steps around each sense-enable
       edge.
     - rows read_latch_split at every lock corner, read_access and
       read_access_mismatch; function at every corner; the margins in the
       design notes
   * - 29
     - With pre_hold blind to the sense enable, the precharge and the inner
       equalization could start while the latch still resolved, flipping dout
       and drawing crowbar current in 16 columns.
     - serious
     - se joins pre_hold, and the isolation line stays high from se until
       pre_n is low again, so the latch's nodes reconnect only to bitlines
       that are being precharged.
     - function rows; read_access's waveform (doc/plots/read_waveform.png)
       shows se low before pre_n falls and iso low after it
   * - 30
     - A 250 mV cap on the bitline split is out of reach through the detect
       gate and the 200 fF sense-enable buffer, which add about 0.8 V at
       2.5 V/ns of bitline slope.
     - serious
     - The replica bitline was made a short kill line into the rows' NAND4
       drivers, started ahead of the wl_en buffer, and the cap held at tt
       only. That lead failed at fs (row 33), and the cap is withdrawn: the
       split and the lowest bitline are printed with no cap, and the supply
       current at tt bounds them.
     - rows read_bitline_split and read_lowest_bitline at every lock corner;
       supply_current at tt
   * - 31
     - The 110 uA budget did not follow from the stated breakdown, which gives
       about 140 to 145 uA.
     - serious
     - The active bench prints the current by block and the energy of a read
       and of a write. The isolation devices are off through every write, the
       data-in registers load on writes alone through a kit clock gate, and
       the write pull-downs are 1 um now that they no longer fight the
       precharge. The budget is 135 uA.
     - supply_current at tt with the rows supply_columns, supply_timing,
       supply_decoder, supply_controller, supply_test, supply_sleep,
       read_energy and write_energy; write_flip_time at every lock corner
   * - 32
     - A periphery power gate over the whole timing block would also gate the
       footer-gate and kick drivers, so the kick line would sag and pull the
       sleeping rail down through the kick capacitor.
     - serious
     - No block is power-gated. The split by device put the sleeping macro's
       current in standard-threshold pfets with the supply across them, and
       with those pfets on high threshold every block, the footer-gate and
       kick drivers included, stays on vdd and meets the sleep budgets.
     - macro_sleep's state check (footer gate low and kick line high asleep);
       rows macro_sleep_current, macro_sleep_current_hot and
       macro_sleep_current_fast
   * - 33
     - At fs, 1.62 V, 70 C the replica's kill reached the rows while the far
       wordline was still rising: it peaked at 0.955 V, the widest bitline
       split at the sense enable was 36.8 mV, the weak column's latch held
       10.9 mV, and a read_access_mismatch sample gave no figure. The replica
       led the rows by the wl_en buffer, so the split was the difference of
       two delays that scale differently over corners.
     - serious
     - The replica wordline is driven from the buffered wl_en through a copy
       of a row's NAND4 and inv_8 driver, with a drawn wordline's 32 access
       gates and wire (cells/replica_row.sp), so it can never lead a row. The
       replica bitline has a drawn bitline's junctions and wire and one inv_1
       detector, whose inv_4 buffer is the kill line and starts the sense
       enable. All sixteen replica cells discharge it.
     - read_access_mismatch at ss and fs, 70 C; the far wordline's peak
       (row read_wordline_peak) in every read_access run; the read-margins
       table at every lock corner at 0 and 70 C in the design notes
   * - 34
     - The latch split was read when se crossed half the supply, after the
       tail conducts, interpolated over steps of 0.11 to 0.13 ns because the
       breakpoint window ended before se rose at ss, 70 C, and its sign was
       dropped, so a latch that resolved the wrong way still printed a large
       split.
     - serious
     - read_access reads the signed split, positive toward the stored data,
       when se crosses 0.3 V, with breakpoints 20 ps apart over the far
       read's sense-enable window, and refuses the figure when the time step
       across that edge is longer than 20 ps.
     - row read_latch_split; the step check in benches/macro.py with its unit
       test (tests/test_readout.py); the waveforms at ss and fs, 70 C in the
       design notes
   * - 35
     - CI could not meet its budget: the run of a4f5274 took 59.6 minutes and
       about 247 CPU minutes, the active bench about 12 minutes a run, and
       the replica fault reran a whole active run after the rows, so a
       two-core machine would pass CI's 120-minute limit.
     - serious
     - The replica fault is a detector on the wrong replica node, aimed at
       read_access at ss, 70 C. The ff, 0 C active run of the stretch supply
       row is the make target supply-fast. The runs are made cheaper without
       dropping any row, corner, sample or check (design notes, Simulation
       cost).
     - the CPU time of each bench in the README, from the CI run that it
       names
   * - 36
     - The kill latency, not the number of replica cells, sets the split: the
       detector, the kill line, the NAND4 and the driver take about 0.45 ns,
       so a tracking replica leaves over 1 V of bitline split at tt whatever
       k is, and a read costs more than the plan's 135 uA allowed.
     - minor
     - The budget is 140 uA. k is chosen by the 90% wordline rule and by
       energy (k = 16), and the latch rule is a check at every lock corner.
     - supply_current at tt with its breakdown by block and the read's
       energy; the k table in the design notes
   * - 37
     - A header on the periphery's supply would not cut the paths from the
       precharged bitlines to vss: bl through the isolation pfet, the latch
       nfet and the tail, and blb through the write driver's data and
       enable devices whenever din_q is 1.
     - serious
     - No header is built. The split measured both paths through their one
       off nfet: the tail 0.64, 9.9 and 40.6 pA a column and the write
       driver's stack 0.16, 2.9 and 18 pA at tt 25 C, tt 70 C and ff 70 C,
       about 1 nA for sixteen columns at ff against the 100 nA budget. A
       sleep-gated device under the tail and the write enables is not built
       (signoff/pending).
     - macro_sleep with the data-in registers all 0 and all 1; the
       sleep_split record
   * - 38
     - The always-on side would feed a switched rail, through the isolation
       pfets and the latch's pfets or a clamp held against its driver, so
       the rail would never fall.
     - serious
     - No switched rail exists, so nothing can feed one. The clamps and the
       isolation cells belong to a header, which is not built
       (signoff/pending).
     - none while no header is built
   * - 39
     - dout was not held through sleep once the output latch's supply or
       its set and reset pull-ups were gated.
     - serious
     - The output latch and the dout buffer stay on vdd, on high-threshold
       pfets. set_n and reset_n are held high asleep by their se-gated
       pfets on vdd, because the timing block, on vdd, holds se low.
     - row sleep_dout_held (sleep_retention compares each dout bit at the
       sleep request with the same bit at the first read after the wake)
   * - 40
     - A window 60 ns after the clock stops reads a sleeping macro that has
       not settled, and a 2 us sleep wakes a rail that never fell.
     - serious
     - macro_sleep takes the current from the sleeping macro's operating
       point, released for 10 us and averaged over the last 9 us, and
       refuses a figure while the rail's charging current exceeds 1% of it.
       wake_settled wakes the macro from that state and makes a read, a
       write and its read back after ready.
     - rows macro_sleep_current, macro_sleep_current_hot and
       macro_sleep_current_fast; row wake_first_access at ss, 1.62 V, 0 C
       and ff, 1.98 V, 70 C
   * - 41
     - The header's own off-current, gate-induced drain leakage of its narrow
       pfet_01v8_hvt fingers, could exceed the 10 nA budget at tt, 25 C.
     - serious
     - The header_finger record measured 1.5 to 2.3 pA a finger of 0.42 to
       0.84 um at tt, 25 C and 0.21 pA/um for 5 by 0.35 um fingers at ff,
       70 C, so a header would cost about 8 pA at tt, 25 C. No header is
       built.
     - the header_finger deck of make sleep-current
   * - 42
     - Every kit standard cell ran from the kit's plain netlist, without
       junctions or wiring, so the supply current at tt read 134.88 uA
       where the extracted cells draw 162.12 uA.
     - serious
     - Extracted kit cells in every bench; a Gray-coded, clock-gated
       sequencer and NAND4_1 rows.
     - row supply_current
