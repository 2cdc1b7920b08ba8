"""Typical view against the sign-off"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from kowtrim import views

pytestmark = pytest.mark.views

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "build" / "views"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "kowtrim_lna"
VALUES = Path(os.environ.get("KOWTRIM_SIGNOFF_VALUES", SIGNOFF_RUN / "spec" / "values.csv"))
CORNER = "tt_1v20_27c"
FREQUENCY = 1.8e9

# The view's S-parameters come from the same circuit and the same sweep point as the sign-off's S21, so only the
# printed digits differ.
S21_TOLERANCE_DB = 0.05

# The view's noise figure into 50 ohm is computed by scikit-rf from the fitted noise parameters, not read from the
# run at 50 ohm. A linear two-port follows the fitted form exactly, and the views bench holds the fit's error at every
# source point to 0.01 dB, so 0.1 dB fails only a view of another circuit or another noise convention.
NF_TOLERANCE_DB = 0.1


def view(kind):
    return views.read_view(VIEWS / views.view_name(CORNER, kind))


def point(network):
    k = int(np.argmin(abs(network.f - FREQUENCY)))
    assert network.f[k] == FREQUENCY, f"1.8 GHz is no point of the view's sweep ({network.f[k]:g} Hz)"
    return k


def test_reset_view_s21_against_signoff():
    network = view("reset").network
    s21 = 20 * math.log10(abs(network.s[point(network), 1, 0]))
    signed = views.signed_figure(VALUES, "s21", CORNER)
    print(f"S21 at 1.8 GHz: view {s21:.4f} dB, sign-off {signed:.4f} dB")
    assert abs(s21 - signed) <= S21_TOLERANCE_DB


def test_reset_view_noise_figure_against_signoff():
    network = view("reset").network

    # Outside the noise block scikit-rf gives nan, which numpy warns of
    with np.errstate(invalid="ignore", divide="ignore"):
        nf = 10 * math.log10(network.nf(50.0)[point(network)])
    signed = views.signed_figure(VALUES, "nf", CORNER)
    print(f"noise figure at 1.8 GHz into 50 ohm: view {nf:.4f} dB, sign-off {signed:.4f} dB")
    assert abs(nf - signed) <= NF_TOLERANCE_DB


def test_views_name_corner_mode_and_codes():
    reset, trimmed = view("reset"), view("trimmed")
    print(f"reset CTRIM {reset.ctrim} ITRIM {reset.itrim}, trimmed CTRIM {trimmed.ctrim} ITRIM {trimmed.itrim}")
    assert (reset.corner, trimmed.corner) == (CORNER, CORNER)
    assert (reset.mode, trimmed.mode) == (views.HIGH_GAIN, views.HIGH_GAIN)
    assert (reset.ctrim, reset.itrim) == views.RESET_CODES
    assert "codes: reset" in reset.comments
    assert any(comment.startswith("codes: trimmed, ") for comment in trimmed.comments)
