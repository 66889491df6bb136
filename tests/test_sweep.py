import pytest

from vga24 import sweep

HEADER = ".lib models.lib mos_ss_mismatch\n.option seed=7\n.temp 125\n.param vdd=1.08\n"


def test_reference_header_moves_to_27_c_and_1v2_and_keeps_the_die():
    text = sweep.reference_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 125" not in text and "vdd=1.08" not in text
    assert "mos_ss_mismatch" in text and "seed=7" in text


def test_reference_header_without_temperature_fails():
    with pytest.raises(ValueError):
        sweep.reference_header(".param vdd=1.08\n")
    with pytest.raises(ValueError):
        sweep.reference_header(".temp 125\n")


def test_trim_bits_are_binary_lsb_first():
    assert sweep.bits(6) == [0, 1, 1, 0]
    assert sweep.bits(9) == [1, 0, 0, 1]


def test_judged_point_is_set_after_every_reset():
    lines = sweep.settings(5, [1, 1, 0], 0, 125)
    assert lines.index("reset") < lines.index("option temp = 125")
    assert "alterparam g3 = 0" in lines and "alterparam t0 = 1" in lines and "alterparam t1 = 0" in lines


SIGNATURE = "die_iref = 0.61\ndie_drain = 0.002\ndie_reference_ua = 126.8\n"


def test_parse_needs_the_reference():
    assert sweep.parse("s21_reference = 3.5\ngain_reference = 14.1\n" + SIGNATURE)["s21_reference"] == 3.5
    with pytest.raises(RuntimeError):
        sweep.parse("gain_reference = 14.1\n" + SIGNATURE)


def test_parse_needs_the_die_signature():
    for name in ("die_iref", "die_drain", "die_reference_ua"):
        text = "".join(line + "\n" for line in SIGNATURE.splitlines() if not line.startswith(name + " "))
        with pytest.raises(RuntimeError, match=name):
            sweep.parse("s21_reference = 3.5\ngain_reference = 14.1\n" + text)


def test_parse_refuses_a_reference_current_that_is_not_one():
    for value in ("0", "-126.8", "nan"):
        with pytest.raises(RuntimeError, match="reference current"):
            sweep.parse("s21_reference = 3.5\ngain_reference = 14.1\ndie_iref = 0.61\ndie_drain = 0.002\n"
                        f"die_reference_ua = {value}\n")


def test_nominal_header_drops_only_the_mismatch_sections():
    text = sweep.nominal_header(HEADER + ".lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerCAP.lib cap_typ\n")
    assert ".lib models.lib mos_ss\n" in text and ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text and ".lib /kit/cornerCAP.lib cap_typ\n" in text and "seed=7" in text
    assert sweep.nominal_header(".lib /kit/cornerMOSlv.lib mos_tt\n") == ".lib /kit/cornerMOSlv.lib mos_tt\n"


def test_reference_ratio_of_a_nominal_die_is_one_without_a_run(tmp_path):
    assert sweep.reference_ratio(tmp_path, ".lib /kit/cornerMOSlv.lib mos_tt\n", "cells.spice",
                                 {"die_reference_ua": 126.8}) == 1.0
    assert not any(tmp_path.iterdir())


def band_found(centre, low, high, trim=4):
    return {f"gain_t{trim}_g000": centre, f"gain_t{trim}_g000_22ghz": low, f"gain_t{trim}_g000_26ghz": high}


def test_band_is_the_lower_edge_against_the_centre_in_both_orders():
    assert sweep.band(band_found(15.0, 12.0, 13.5), 4) == pytest.approx(-3.0)
    assert sweep.band(band_found(15.0, 13.5, 12.0), 4) == pytest.approx(-3.0)
    assert sweep.band(band_found(10.0, 11.0, 12.5), 4) == pytest.approx(1.0)


def test_band_reads_the_echoed_lines_of_the_code_asked():
    text = ("gain_t4_g000 = 14.2\ngain_t4_g000_22ghz = 12.7\ngain_t4_g000_26ghz = 13.1\n"
            "gain_t5_g000 = 15.0\ngain_t5_g000_22ghz = 9.0\ngain_t5_g000_26ghz = 10.0\n")
    found = sweep.values(text)
    assert sweep.band(found, 4) == pytest.approx(-1.5)
    assert sweep.band(found, 5) == pytest.approx(-6.0)


@pytest.mark.parametrize("found", [
    {"gain_t4_g000": 14.0, "gain_t4_g000_22ghz": 12.0},
    {"gain_t4_g000_22ghz": 12.0, "gain_t4_g000_26ghz": 12.0},
    band_found(14.0, 12.0, 13.0, trim=5),
    band_found(14.0, float("nan"), 13.0),
    band_found(float("inf"), 12.0, 13.0),
])
def test_band_missing_or_garbled_fails(found):
    with pytest.raises(RuntimeError):
        sweep.band(found, 4)


def test_band_analysis_only_when_asked():
    plain = sweep.control(27, 1.2, trims=[3, 9], gains=("000",), noise=False, tester=True)
    assert plain == sweep.control(27, 1.2, trims=[3, 9], gains=("000",), noise=False, tester=True, band=False)
    assert "22ghz" not in plain and plain.count("\nac ") == 3

    lines = sweep.control(125, 1.08, trims=[3, 9], band=True).splitlines()
    sweeps = [index for index, line in enumerate(lines) if line == "ac lin 3 22000000000.0 26000000000.0"]
    assert len(sweeps) == 2
    for trim, index in zip((3, 9), sweeps):
        # after the code's own settings and its noise run, before the next code is set
        assert lines.index(f'echo "onoise_t{trim} = $&n"') < index
        assert lines[index + 2:index + 6] == ["let edge = g[0]", f'echo "gain_t{trim}_g000_22ghz = $&edge"',
                                              "let edge = g[2]", f'echo "gain_t{trim}_g000_26ghz = $&edge"']
        assert lines[index + 6] == "alterparam t0 = " + str(sweep.bits(trim)[0])


def test_signature_reads_every_reference_unit():
    line = next(line for line in sweep.signature() if line.startswith("let die_reference_ua"))
    assert sweep.REFERENCE_UNITS == 40
    assert line.count("[ids]") == 40 and "xpo_0." in line and "xpo_39." in line
