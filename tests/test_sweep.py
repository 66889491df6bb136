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


def test_parse_needs_the_reference():
    assert sweep.parse("s21_reference = 3.5\ngain_reference = 14.1\n")["s21_reference"] == 3.5
    with pytest.raises(RuntimeError):
        sweep.parse("gain_reference = 14.1\n")
