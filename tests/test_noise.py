from pathlib import Path

import numpy as np
import pytest

from ermhold import noise
from ermhold.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KELVIN = 300.0
CS = 2.5e-12
FREQUENCY = np.logspace(3, 10, 141)     # 1 kHz to 10 GHz, 20 points a decade, as the bench writes


def rc_density(resistance, capacitance, kelvin=KELVIN, frequency=FREQUENCY):
    """Voltage noise across C of a resistor R in parallel, V/sqrt(Hz)."""
    pole = 1 / (2 * np.pi * resistance * capacitance)
    return np.sqrt(4 * noise.BOLTZMANN * kelvin * resistance / (1 + (frequency / pole) ** 2))


def write_spectrum(path, density, frequency=FREQUENCY):
    rows = "\n".join(f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density))
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")


def write_folder(folder, sampled, frozen, hold, capacitance=CS, kelvin=KELVIN, op_check=0.01, moved=0.1):
    (folder / "conditions.dat").write_text(
        f"cs cs kelvin op_check_mv cm_moved_mv\n"
        f"{capacitance:.6e} {capacitance:.6e} {kelvin:.4f} {op_check:.6e} {moved:.6e}\n")
    for name, density in (("sampled", sampled), ("frozen", frozen), ("hold", hold)):
        write_spectrum(folder / f"{name}.dat", density)


def white(rms):
    """A flat density whose rms over the bench's band is the given value."""
    return np.full_like(FREQUENCY, rms / np.sqrt(FREQUENCY[-1] - FREQUENCY[0]))


def test_rc_integrates_to_kt_over_c():
    # the pole sits at 64 MHz, far inside the band, so the band holds all but 0.4% of kT/C
    found = noise.rms(FREQUENCY, rc_density(1e3, CS))
    assert found == pytest.approx(np.sqrt(noise.BOLTZMANN * KELVIN / CS), rel=0.005)


def test_rc_does_not_depend_on_the_resistor():
    assert noise.rms(FREQUENCY, rc_density(4e3, CS)) == pytest.approx(noise.rms(FREQUENCY, rc_density(250, CS)), rel=0.01)


def test_double_capacitance_takes_root_two():
    ratio = noise.rms(FREQUENCY, rc_density(1e3, CS)) / noise.rms(FREQUENCY, rc_density(1e3, 2 * CS))
    assert ratio == pytest.approx(np.sqrt(2), rel=0.01)


def test_white_density():
    assert noise.rms(FREQUENCY, white(100e-6)) == pytest.approx(100e-6, rel=1e-3)


def test_differential_ktc():
    assert noise.ktc(2.5e-12, 300.0) == pytest.approx(57.55e-6, rel=1e-3)


def test_terms_keep_their_names_and_add_in_quadrature(tmp_path):
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6))
    terms, floor, capacitance, total = noise.estimate(tmp_path)
    assert terms["sampled"] == pytest.approx(90e-6, rel=1e-3)
    assert terms["frozen"] == pytest.approx(120e-6, rel=1e-3)
    assert terms["hold"] == pytest.approx(50e-6, rel=1e-3)
    assert total == pytest.approx(np.sqrt(90 ** 2 + 120 ** 2 + 50 ** 2) * 1e-6, rel=1e-3)
    assert floor == pytest.approx(noise.ktc(CS, KELVIN))
    assert capacitance == pytest.approx(CS)


def test_command_prints_total(tmp_path, capsys):
    write_folder(tmp_path, white(80e-6), white(60e-6), white(0.0))
    assert noise.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    total = float(out.split("total_uvrms = ")[1].split()[0])
    assert total == pytest.approx(100.0, rel=2e-3)
    assert "not a periodic noise analysis" in out


def test_sampled_below_ktc_fails(tmp_path):
    write_folder(tmp_path, white(30e-6), white(120e-6), white(50e-6))
    with pytest.raises(MeasureError):
        noise.estimate(tmp_path)


def test_operating_point_off_the_transient_fails(tmp_path):
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6), op_check=6.0)
    assert noise.main(["--folder", str(tmp_path)]) == 1


def test_unsettled_output_common_mode_fails(tmp_path):
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6), moved=0.8)
    assert noise.main(["--folder", str(tmp_path)]) == 1
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6), moved=0.4)
    assert noise.main(["--folder", str(tmp_path)]) == 0


def test_short_band_fails():
    band = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError):
        noise.rms(band, np.full_like(band, 1e-9))


def test_missing_spectrum_fails(tmp_path):
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6))
    (tmp_path / "hold.dat").unlink()
    assert noise.main(["--folder", str(tmp_path)]) == 1


def test_garbled_spectrum_fails(tmp_path):
    write_folder(tmp_path, white(90e-6), white(120e-6), white(50e-6))
    (tmp_path / "frozen.dat").write_text((CASES / "garbled_spectrum.dat").read_text())
    assert noise.main(["--folder", str(tmp_path)]) == 1


def test_nan_in_spectrum_fails(tmp_path):
    density = white(120e-6)
    density[40] = np.nan
    write_folder(tmp_path, white(90e-6), density, white(50e-6))
    assert noise.main(["--folder", str(tmp_path)]) == 1
