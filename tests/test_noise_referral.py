import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_referral as nr  # noqa: E402
from model_params import MeasureError  # noqa: E402


def test_x1_read_before_each_rising_phi2():
    # phi2 rises at 50 ns in each 100 ns cycle, and x1 steps by 1 mV at 75 ns
    time = np.arange(0, 400e-9, 0.1e-9)
    phi2 = np.where((time % 100e-9) >= 50e-9, 1.2, 0.0)
    x1 = np.floor((time + 25e-9) / 100e-9) * 1e-3
    assert list(nr.x1_before_phi2(time, x1, phi2)) == pytest.approx([0.0, 1e-3, 2e-3, 3e-3])


def test_x1_read_fails_without_clock():
    time = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        nr.x1_before_phi2(time, np.zeros_like(time), np.zeros_like(time))


def test_step_variance_known_answer():
    generator = np.random.default_rng(1)
    steps = generator.normal(0, 2e-4, 5000)
    variance, count = nr.step_variance(np.cumsum(np.r_[0.0, steps]), skip=0)
    assert count == 5000
    assert np.sqrt(variance) == pytest.approx(2e-4, rel=0.03)
    with pytest.raises(MeasureError):
        nr.step_variance(np.arange(30.0))


def test_source_density_of_the_pwl():
    # 2 sigma^2 T at low frequency, and a null at 1/T
    assert nr.source_density(np.array([0.0]), 3e-3)[0] == pytest.approx(2 * 9e-6 * nr.POINT_S)
    assert nr.source_density(np.array([1 / nr.POINT_S]), 3e-3)[0] == pytest.approx(0.0, abs=1e-30)


def test_columns_missing_or_garbled_fail(tmp_path):
    (tmp_path / "good.txt").write_text("1 2 1 3\n2 4 2 5\n")
    frequency, (first, second) = nr.read_columns(tmp_path / "good.txt", 2)
    assert list(second) == [3.0, 5.0]
    (tmp_path / "bad.txt").write_text("1 2 1\n2 x 2 5\n")
    with pytest.raises(MeasureError):
        nr.read_columns(tmp_path / "bad.txt", 2)
    with pytest.raises(MeasureError):
        nr.read_columns(tmp_path / "absent.txt", 2)


def test_integrator_copy_breaks_the_summing_node():
    text = nr.integrator_copy("vinject injected sump dc 0 ac 1")
    assert "xota sumn injected x1p x1n" in text
    assert ".subckt integrator1_injected " in text and ".ends integrator1_injected" in text
    assert text.index("vinject") < text.index(".ends integrator1_injected")


def test_integrator_copy_moves_the_extracted_input_gates(tmp_path):
    netlist = tmp_path / "integrator1.spice"
    netlist.write_text(".subckt integrator1 a b\n"
                       "X1 xota_firstn sump xota_tail xota_tail sg13_lv_pmos w=7u l=1u\n"
                       "X2 topp phi2 sump vss sg13_lv_nmos w=3u l=0.13u\n"
                       "X3 xota_firstp sumn xota_tail xota_tail sg13_lv_pmos w=7u l=1u\n"
                       ".ends integrator1\n")
    text = nr.integrator_copy("vinject injected sump dc 0 ac 1", netlist)
    assert "X1 xota_firstn injected xota_tail" in text
    assert "X2 topp phi2 sump vss" in text and "X3 xota_firstp sumn" in text
    netlist.write_text(".subckt integrator1 a b\nX2 topp phi2 sump vss sg13_lv_nmos w=3u l=0.13u\n.ends integrator1\n")
    with pytest.raises(MeasureError):
        nr.integrator_copy("vinject injected sump dc 0 ac 1", netlist)
