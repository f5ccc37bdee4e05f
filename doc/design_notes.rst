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
