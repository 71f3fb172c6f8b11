# ----------------------------------------------------------------------------
# test_spiral_model.py  SPICE model of the kit's inductor2 spiral
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lna import spice

SPIRAL = Path(__file__).resolve().parents[1] / "circuits" / "spiral.spice"
OMEGA = 2 * math.pi * 0.1e9


def measure(folder, name, **params):
    """L, R and C of one spiral at 0.1 GHz.

    One copy has both ends on one driven node, so no current flows through
    L and R and the source's current is that of C alone. The other has lb
    grounded and is fed a current at la, so v(la) is its impedance; the
    half of C at la is taken off it to leave L and R.
    """
    values = " ".join(f"{key}={value}" for key, value in params.items())
    deck = f"""spiral {values}
.include "{SPIRAL}"

xshort  a  0  0  inductor2 {values}
xopen   b  b  0  inductor2 {values}
ia      0  a  dc 0 ac 1
vb      b  0  dc 0 ac 1

.control
ac lin 1 0.1g 0.1g
let cx = -imag(i(vb))/{OMEGA}
let zs = 1/(1/v(a) - j({OMEGA}*cx/2))
let lx = imag(zs)/{OMEGA}
let rx = real(zs)
print lx
print rx
print cx
quit
.endc

.end
"""
    result = spice.run(deck, str(folder), name, require=["lx", "rx", "cx"])
    return result.values["lx"], result.values["rx"], result.values["cx"]


def q15(henries):
    return 2 * math.pi * 27e9 * henries / 15


# ----------------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------------

def test_inductance_worked_by_hand(tmp_path):
    # w = 5, s = 2.1, d = 60 um, two turns (the PCell's least d is 50.6 um):
    #   d_out = 60 + 2*2*5 + 2*1*2.1 = 84.2 um, d_avg = 72.1 um
    #   rho   = 24.2 / 144.2 = 0.16782
    #   turns = 4e-7 pi * 2^2 * 72.1e-6 * 1.07/2 * (ln(2.29/0.16782) + 0.19 * 0.16782^2)
    #         = 1.9389e-10 * (2.6134 + 0.0054) = 507.76 pH
    #   leads = 4e-7 * 30e-6 * ln(7.1 / (0.2235 * 8)) = 1.2e-11 * 1.3790 = 16.55 pH
    henries, _, _ = measure(tmp_path, "hand", w="5u", s="2.1u", d="60u", nr_r=2)
    assert henries == pytest.approx(507.76e-12 + 16.55e-12, rel=0.01, abs=0)


def test_diameter_and_turns_are_caught(tmp_path):
    # By hand, turns only: 508 pH at d = 60 um, 1144 pH at d = 120 um;
    # 922 pH for two turns at d = 100 um, 3269 pH for four
    small, _, _ = measure(tmp_path, "d60", w="5u", s="2.1u", d="60u", nr_r=2)
    large, _, _ = measure(tmp_path, "d120", w="5u", s="2.1u", d="120u", nr_r=2)
    two, _, _ = measure(tmp_path, "n2", w="5u", s="2.1u", d="100u", nr_r=2)
    four, _, _ = measure(tmp_path, "n4", w="5u", s="2.1u", d="100u", nr_r=4)
    assert 2.0 < large / small < 2.4
    assert 3.3 < four / two < 3.7


def test_diameter_below_the_pcells_least_is_raised(tmp_path):
    # The PCell draws two turns of w = 5 um, s = 2.1 um no tighter than
    # d = 50.6 um, whatever d is asked for
    asked, _, _ = measure(tmp_path, "d30", w="5u", s="2.1u", d="30u", nr_r=2)
    drawn, _, _ = measure(tmp_path, "d50", w="5u", s="2.1u", d="50.59u", nr_r=2)
    assert asked == pytest.approx(drawn, rel=1e-3)


# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

def test_q15_floor(tmp_path):
    # Skin loss by hand: 537.8 um of trace, 7.664 um^2 within one skin
    # depth (0.556 um) of the perimeter, 0.033 ohm um * 537.8 / 7.664 = 2.32
    # ohm, under the Q = 15 floor of about 5.9 ohm
    henries, ohms, _ = measure(tmp_path, "floor", w="5u", s="2.1u", d="60u", nr_r=2)
    assert ohms == pytest.approx(q15(henries), rel=1e-3)
    assert ohms > 2 * 2.32


def test_small_narrow_spiral_reads_its_skin_loss(tmp_path):
    # A spiral gains inductance as fast as trace, so only a small one, where
    # the 60 um of leads hold much of the trace and little of the
    # inductance, has more skin loss than the floor. By hand: 116.33 um of
    # trace, 4.3257 um^2 of skin, 0.033 * 116.33 / 4.3257 = 0.8875 ohm
    henries, ohms, _ = measure(tmp_path, "skin", w="2u", s="2.1u", d="15u", nr_r=1)
    assert ohms == pytest.approx(0.8875, rel=0.005)
    assert ohms > 1.4 * q15(henries)


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def test_capacitance_grows_with_the_footprint(tmp_path):
    # By hand at d = 60 um: 537.8 um x 5 um of trace at 3.233 aF/um^2, and
    # 537.8 um of footprint edge at 31.175 aF/um (the octagons at 84.2 and
    # 60 um, 3.3137 x 144.2 um, and the lead pair's 60 um of outer edge),
    # 8.69 + 16.77 = 25.46 fF
    _, _, small = measure(tmp_path, "c60", w="5u", s="2.1u", d="60u", nr_r=2)
    _, _, large = measure(tmp_path, "c120", w="5u", s="2.1u", d="120u", nr_r=2)
    _, _, wide = measure(tmp_path, "c60w", w="10u", s="2.1u", d="60u", nr_r=2)
    assert small == pytest.approx(25.46e-15, rel=0.01, abs=0)
    assert large > 1.5 * small
    assert wide > 1.1 * small


# ----------------------------------------------------------------------------
# Garbled parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("params", [
    {"nr_r": "zero"},
    {"w": "abc"},
    {"nr_r": "1.5"},
    {"w": "5"},
])
def test_garbled_parameter_fails(tmp_path, params):
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, "garbled", **params)
