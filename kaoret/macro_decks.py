"""Decks of the macro benches, a long regular sequence of clock cycles each."""

from kaoret.stimulus import Stimulus, macro_lines, read_checks, saved, stored_pattern, word

TITLES = {
    "active": "Kaoret alternating write and read at 50 MHz",
    "wake": "Kaoret wake-up",
    "read_access": "Kaoret read access from the far row",
}
FIGURES = {
    "active": ["bit_errors", "supply_current_ua", "pass_errors", "reread_errors"],
    "wake": ["settle_ns", "asleep_mv"],
    "read_access": ["access_ns", "split_mv", "bit_errors"],
}


def active():
    """Alternating writes and reads, then a second pass that reads every word again."""
    stimulus = Stimulus()
    stimulus.cycle()
    for address in range(16):
        data = word(address)
        stimulus.cycle(cs=1, we=1, address=address, data=data)
        stimulus.cycle(cs=1, address=address, expect=data)
    first_pass = len(stimulus.reads)
    start_ns, stop_ns = stimulus.edge_ns(2), stimulus.edge_ns(34)
    for address in reversed(range(16)):
        stimulus.cycle(cs=1, address=address, expect=word(address))
    stimulus.cycle()

    deck = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(lambda row: 0)
    deck += ["", ".control", saved(), f"tran 0.1n {stimulus.end_ns():g}n 0 0.5n", "let vdd_half = 0.5 * v(vdd)[0]"]
    deck += ["", "* Supply current over the 32 alternating cycles",
             f"meas tran supply_avg avg i(vdd) from={start_ns:g}n to={stop_ns:g}n",
             "let supply_current_ua = -1e6 * supply_avg"]
    deck += ["", "* Reads against the written words"]
    deck += read_checks(stimulus, name="pass_errors", last=first_pass)
    deck += read_checks(stimulus, name="reread_errors", first=first_pass)
    deck += ["let bit_errors = pass_errors + reread_errors", "print bit_errors supply_current_ua pass_errors reread_errors", ".endc"]
    return deck


def wake():
    """Sleep, then the wake edge, until the rail is back within 50 mV of vssa."""
    stimulus = Stimulus()
    stimulus.cycle()
    for _ in range(4):
        stimulus.cycle(sleep=1)
    wake_edge = stimulus.cycle()
    for _ in range(2):
        stimulus.cycle()
    deck = macro_lines() + [""] + stimulus.sources() + [""] + stored_pattern(lambda row: 0x5555 if row & 1 else 0xAAAA)
    deck += ["", ".control", "save v(xdut.xarray.vgnd) v(clk)", f"tran 0.02n {stimulus.end_ns():g}n 0 0.2n",
             "", "* Last time the rail leaves the 50 mV band, from above or below",
             "let rail_size = abs(v(xdut.xarray.vgnd))",
             f"meas tran asleep find v(xdut.xarray.vgnd) at={stimulus.edge_ns(wake_edge):g}n",
             "meas tran band_exit when rail_size=0.05 cross=last",
             f"let settle_ns = 1e9 * band_exit - {stimulus.edge_ns(wake_edge):g}",
             "let asleep_mv = 1000 * asleep", "print settle_ns asleep_mv", ".endc"]
    return deck


WAVE = ["v(xdut.wl15)", "v(xdut.se)", "v(xdut.xarray.bl15)", "v(xdut.xarray.blb15)", "v(dout15)"]
WAVE_NAMES = ["wl15", "se", "bl15", "blb15", "dout15"]


def read_stimulus():
    """Cycles of the read access bench, and the edge of the far row's read."""
    far_word = 0x5555
    stimulus = Stimulus()
    stimulus.cycle()
    stimulus.cycle(cs=1, address=14, expect=far_word ^ 0xFFFF)
    far_edge = stimulus.cycle(cs=1, address=15, expect=far_word)
    return stimulus, far_edge, far_word


def read_access():
    """Far row read after a row of the opposite data, so that every output bit moves."""
    stimulus, far_edge, far_word = read_stimulus()
    deck = []
    # Worst pattern in every column: the far row against the complement in every other row
    deck += macro_lines() + [""] + stimulus.sources() + [""]
    deck += stored_pattern(lambda row: far_word if row == 15 else far_word ^ 0xFFFF)
    start = stimulus.edge_ns(far_edge)
    deck += ["", ".control", saved("v(xdut.wl15)", "v(xdut.se)", "v(xdut.xarray.bl15)", "v(xdut.xarray.blb15)"),
             f"tran 0.01n {stimulus.end_ns():g}n 0 0.1n", "let vdd_half = 0.5 * v(vdd)[0]",
             f"meas tran wordline when v(xdut.wl15)=vdd_half rise=1 td={start:g}n", "let outputs = vector(16)"]
    for bit in range(16):
        edge = "rise" if far_word >> bit & 1 else "fall"
        deck += [f"meas tran out{bit} when v(dout{bit})=vdd_half {edge}=1 td={start:g}n", f"let outputs[{bit}] = out{bit}"]
    deck += read_checks(stimulus, name="bit_errors")

    # Far column's split when the sense enable crosses half the supply
    deck += [f"meas tran sense when v(xdut.se)=vdd_half rise=1 td={start:g}n",
             "meas tran far_bl find v(xdut.xarray.bl15) at=$&sense", "meas tran far_blb find v(xdut.xarray.blb15) at=$&sense",
             "let split_mv = 1000 * abs(far_bl - far_blb)"]
    deck += ["let access_ns = 1e9 * (vecmax(outputs) - wordline)", "print access_ns split_mv bit_errors",
             f"wrdata read_wave.txt {' '.join(WAVE)}", ".endc"]
    return deck
