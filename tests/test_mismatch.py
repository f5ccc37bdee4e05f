import math

import pytest

from kaoret import mismatch
from kaoret.errors import KaoretError

GLOBALS = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
"""

MODELS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

.model nshort_model.1 nmos
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pshort_model.1 pmos
"""


def sigma(device, length, width):
    return mismatch.sigma_v(device, length, width, constants=mismatch.matching_constants(GLOBALS),
                            expressions=mismatch.subckt_expressions(MODELS, device))


def test_nfet_sigma_keeps_the_size_scaling():
    print("mismatch: the nfet's sigma carries the kit's size factors")
    scale = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.64 + 0.965) * (0.001 * 56 / (0.64 * 0.15) + 0.999)
    assert sigma("sky130_fd_pr__nfet_01v8", 0.15, 0.64) == pytest.approx(3.356e-3 / math.sqrt(0.15 * 0.64) * scale, rel=1e-12)


def test_pfet_sigma_drops_the_corner_terms():
    print("mismatch: the pfet's corner terms read as zero")
    assert sigma("sky130_fd_pr__pfet_01v8", 0.5, 0.42) == pytest.approx(5.856e-3 / math.sqrt(0.5 * 0.42), rel=1e-12)


def test_larger_device_matches_better():
    assert sigma("sky130_fd_pr__nfet_01v8", 0.15, 2.0) < sigma("sky130_fd_pr__nfet_01v8", 0.15, 0.42)


def test_missing_constant_fails():
    print("mismatch: a matching constant missing from the kit fails")
    with pytest.raises(KaoretError, match="matching constant"):
        mismatch.sigma_v("sky130_fd_pr__nfet_01v8", 0.15, 0.42, constants={"sw_mm_vth0_other": 1e-3},
                         expressions=mismatch.subckt_expressions(MODELS, "sky130_fd_pr__nfet_01v8"))


def test_missing_device_fails():
    with pytest.raises(KaoretError, match="no subcircuit"):
        mismatch.subckt_expressions(MODELS, "sky130_fd_pr__nfet_nokit")


def test_installed_kit_reads():
    print("mismatch: the installed kit gives the bitcell's sigmas")
    assert mismatch.sigma_v("sky130_fd_pr__nfet_01v8", 0.15, 0.64) == pytest.approx(0.0328, abs=5e-4)
    assert mismatch.sigma_v("sky130_fd_pr__pfet_01v8", 0.5, 0.42) == pytest.approx(0.0128, abs=5e-4)
