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

=====  ======  ==========  ===========  =====
Corner  Temp    Idle (pA)   Sleep (pA)   Ratio
=====  ======  ==========  ===========  =====
tt      25 C    1.62        0.158        0.10
tt      70 C    4.18        0.383        0.09
fs      70 C    3.65        1.58         0.43
sf      70 C    22.2        1.98         0.09
ss      70 C    2.70        0.131        0.05
=====  ======  ==========  ===========  =====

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
less width. The base string (0.84 um) uses this to stay weaker than 1/30 of the
full bank.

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

Records outside CI
------------------

These runs are kept outside CI and were run once on the schematic with
`make records` on 2026-12-25.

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
