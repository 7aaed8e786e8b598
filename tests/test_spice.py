import os
import re
from pathlib import Path

import numpy as np
import pytest

from curvewatch import config, spice

KIT = "ihp-sg13g2"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

RC_DECK = """* RC step
Vin in 0 PWL(0 0 10p 0 11p 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n 0 10p
write {raw} v(out) v(in)
.endc
.end
"""


def run_rc(folder, raw="rc.raw", vectors=("time", "v(out)"), deck=None):
    deck = deck or RC_DECK.format(raw="rc.raw")
    return spice.run(KIT, deck, folder, "rc", {raw: list(vectors)})


def failure(folder, deck, name="deck", outputs=None):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(KIT, deck, folder, name, outputs or {f"{name}.raw": ["v(out)"]})
    assert str(folder) in str(caught.value)
    return str(caught.value)


# node check

OPEN_DECK = """* divider
V1 in 0 1
R1 in mid 1k
R2 mid out 1k
.end
"""


def test_check_nodes_names_a_node_with_one_connection():
    with pytest.raises(spice.SpiceError, match=r"one connection: out$"):
        spice.check_nodes(OPEN_DECK)


def test_check_nodes_accepts_the_closed_deck():
    spice.check_nodes(OPEN_DECK.replace(".end", "C1 out 0 1p\n.end"))


def test_check_nodes_reads_continuation_lines():
    deck = "* divider\nV1 in 0 1\nR1 in\n+ out 1k\nR2 out 0 1k\n.end\n"
    spice.check_nodes(deck)
    with pytest.raises(spice.SpiceError, match="one connection: out$"):
        spice.check_nodes(deck.replace("R2 out 0 1k\n", ""))


def test_check_nodes_skips_subcircuit_bodies():
    deck = "* cell\n.subckt cell a b\nR1 a inner 1\n.ends cell\nV1 in 0 1\nX1 in 0 cell\n.end\n"
    spice.check_nodes(deck)


# templates

CAL_VALUES = {"method": "trap", "options": "trtol=1 reltol=0.0001", "line_model": "", "circuits": "R1 a 0 1", "time_step": "1p", "stop": "1n", "raw": "cal.raw", "vectors": "v(a)"}


def test_render_fills_every_field():
    text = spice.render("tdr_cal.sp", CAL_VALUES)
    assert "{{" not in text
    assert "write cal.raw v(a)" in text


def test_render_refuses_a_missing_field():
    values = {key: value for key, value in CAL_VALUES.items() if key != "stop"}
    with pytest.raises(spice.SpiceError, match=r"missing fields \['stop'\]"):
        spice.render("tdr_cal.sp", values)


def test_render_refuses_an_unused_field():
    with pytest.raises(spice.SpiceError, match=r"unused values \['spare'\]"):
        spice.render("tdr_cal.sp", dict(CAL_VALUES, spare="1"))


# runs

def test_rc_deck_returns_its_vectors(tmp_path):
    data = run_rc(tmp_path)["rc.raw"]
    time, out = data["time"], data["v(out)"]
    assert len(time) == len(out) > 100
    assert time[-1] == pytest.approx(5e-9)
    tau = 1e3 * 1e-12
    late = time > 0.5e-9
    expected = 1 - np.exp(-(time[late] - 10.5e-12) / tau)
    assert np.max(np.abs(out[late] - expected)) < 5e-3


def test_syntax_error_raises(tmp_path):
    deck = RC_DECK.format(raw="deck.raw").replace("C1 out 0 1p", "C1 out 0 1p 2p 3p")
    message = failure(tmp_path, deck)
    assert "exited" in message


def test_control_error_with_exit_zero_raises(tmp_path):
    deck = RC_DECK.format(raw="deck.raw").replace("write", "let spare = nosuchvector\nwrite")
    message = failure(tmp_path, deck)
    assert "nosuchvector" in message


def test_element_line_that_ngspice_ignores_raises(tmp_path):
    # ngspice drops a resistor line without a value with a warning and goes on to simulate
    # the circuit without it.
    deck = RC_DECK.format(raw="deck.raw").replace("R1 in out 1k", "R1 in out")
    failure(tmp_path, deck)


def test_singular_matrix_raises(tmp_path):
    # The node between the two capacitors has no DC path, and ngspice reports it as a warning.
    deck = RC_DECK.format(raw="deck.raw").replace("R1 in out 1k\nC1 out 0 1p",
                                                  "C1 in middle 1p\nC2 middle out 1p\nR1 out 0 1k")
    message = failure(tmp_path, deck)
    assert "singular matrix" in message


def test_timestep_too_small_raises(tmp_path):
    # Past 0.5 A the resistor and the switched source have no common solution.
    deck = """* no solution past 0.5 A
I1 0 out PWL(0 0 10n 1)
R1 out 0 1
B1 out 0 I = 2*u(v(out)-0.5)
.control
tran 10p 10n
write deck.raw v(out)
.endc
.end
"""
    message = failure(tmp_path, deck)
    assert "timestep too small" in message.lower()


def test_missing_vector_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"vector v\(nowhere\) missing") as caught:
        run_rc(tmp_path, vectors=("time", "v(nowhere)"))
    assert str(tmp_path) in str(caught.value)


def test_missing_raw_file_raises(tmp_path):
    deck = RC_DECK.format(raw="rc.raw").replace("write rc.raw v(out) v(in)\n", "")
    with pytest.raises(spice.SpiceError, match="raw file missing") as caught:
        run_rc(tmp_path, deck=deck)
    assert str(tmp_path) in str(caught.value)


def test_stale_raw_file_is_not_read(tmp_path):
    run_rc(tmp_path)
    deck = RC_DECK.format(raw="rc.raw").replace("write rc.raw v(out) v(in)\n", "")
    with pytest.raises(spice.SpiceError, match="raw file missing"):
        run_rc(tmp_path, deck=deck)


def test_open_node_is_refused_before_ngspice_runs(tmp_path):
    deck = RC_DECK.format(raw="rc.raw").replace("C1 out 0 1p", "C1 out spare 1p")
    with pytest.raises(spice.SpiceError, match="one connection: spare"):
        run_rc(tmp_path, deck=deck)
    assert not (tmp_path / "rc.log").exists()


AC_DECK = """* series RC admittance
Vin in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1p
.control
ac dec 5 1e7 1e10
write ac.raw v(in) i(Vin)
.endc
.end
"""


def test_ac_run_keeps_complex_values_on_request(tmp_path):
    vectors = {"ac.raw": ["frequency", "v(in)", "i(Vin)"]}
    data = spice.run(KIT, AC_DECK, tmp_path, "ac", vectors, complex_values=True)["ac.raw"]
    omega = 2 * np.pi * np.real(data["frequency"])
    expected = 1 / (1e3 + 1 / (1j * omega * 1e-12))
    assert -data["i(Vin)"] / data["v(in)"] == pytest.approx(expected, rel=1e-6)

    real = spice.run(KIT, AC_DECK, tmp_path, "ac", vectors)["ac.raw"]
    assert np.isrealobj(real["i(Vin)"])
    assert real["i(Vin)"] == pytest.approx(np.real(data["i(Vin)"]))


def test_ac_run_failure_still_raises(tmp_path):
    deck = AC_DECK.replace("write ac.raw", "let spare = nosuchvector\nwrite ac.raw")
    with pytest.raises(spice.SpiceError, match="nosuchvector"):
        spice.run(KIT, deck, tmp_path, "ac", {"ac.raw": ["i(Vin)"]}, complex_values=True)


# corner headers

SECTIONS = {
    "typ": {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ"},
    "slow": {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs"},
    "fast": {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerRES.lib": "res_bcs"},
}
TEMP = {"typ": "25", "slow": "125", "fast": "-40"}
VDDIO = {"typ": "3.3", "slow": "3.0", "fast": "3.6"}


def lib_sections(text):
    return {Path(path).name: section for path, section in re.findall(r"^\.lib\s+(\S+)\s+(\S+)$", text, flags=re.M)}


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_header_selects_the_corner(corner):
    text = spice.header_text(KIT, config.corner(KIT, corner))
    sections = lib_sections(text)
    for library, section in SECTIONS[corner].items():
        assert sections[library] == section
    lines = text.splitlines()
    assert f".temp {TEMP[corner]}" in lines
    assert f".param vddio={VDDIO[corner]}" in lines


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_header_sections_exist_in_the_kit(corner):
    text = spice.header_text(KIT, config.corner(KIT, corner))
    for path, section in re.findall(r"^\.lib\s+(\S+)\s+(\S+)$", text, flags=re.M):
        assert Path(path).parent == MODELS
        present = re.findall(r"^\.lib\s+(\S+)", (MODELS / Path(path).name).read_text(), flags=re.M | re.I)
        assert section in present, f"{Path(path).name} has no section {section}"
