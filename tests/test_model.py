"""Tests of the real-number model"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.run_model import ModelError, simulate  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typical.txt")
FULL_SCALE_V = 0.6
PERIOD_S = 1 / 256e6


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def read_settings(path=TYPICAL):
    settings = {}
    for line in open(path):
        fields = line.split("#")[0].split()
        if fields:
            settings[fields[0]] = float(fields[1])
    return settings


def write_variant(path, replace=None, drop=None, extra=""):
    """Copy the typical file with some lines changed, removed or added."""
    lines = []
    for line in open(TYPICAL):
        fields = line.split()
        name = fields[0] if fields and not line.startswith("#") else None
        if name == drop:
            continue
        if replace and name in replace:
            line = f"{name} {replace[name]}\n"
        lines.append(line)
    path.write_text("".join(lines) + extra)
    return str(path)


@pytest.mark.parametrize("fraction, expected", [(0.25, 0.625), (-0.25, 0.375)])
def test_dc_density(workdir, fraction, expected):
    print(f"DC input at {fraction:+.2f} of full scale")
    bits = simulate(TYPICAL, workdir, "dc", 400, amplitude=fraction * FULL_SCALE_V, settle=100)
    print(f"density {bits.mean():.4f}, ideal {expected}")
    assert bits.mean() == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("trim", [0, 1, 4, 7])
def test_trim_selects_c1(workdir, trim):
    print(f"DC input at +0.25 of full scale, TRIM {trim}")
    settings = read_settings()
    # 50 ohm of source resistance sits in series with Rin.
    resistance = settings["r_in"] + 50
    expected = 0.5 + 0.5 * 0.25 * PERIOD_S / (resistance * settings[f"c1_{trim}"])
    bits = simulate(TYPICAL, workdir, "dc", 800, amplitude=0.25 * FULL_SCALE_V, trim=trim, settle=100)
    print(f"density {bits.mean():.4f}, expected {expected:.4f}")
    assert bits.mean() == pytest.approx(expected, abs=0.005)


def test_same_seed_same_bits(workdir):
    first = simulate(TYPICAL, workdir, "sine", 300, amplitude=0.3, frequency=1e6, seed=4)
    again = simulate(TYPICAL, workdir, "sine", 300, amplitude=0.3, frequency=1e6, seed=4)
    other = simulate(TYPICAL, workdir, "sine", 300, amplitude=0.3, frequency=1e6, seed=5)
    assert (first == again).all()
    assert not (first == other).all()


@pytest.mark.parametrize(
    "case",
    [
        {"replace": {"c_out": "1.6e-13x"}},
        {"replace": {"r_e": "fast"}},
        {"replace": {"i_eps_20": "1e"}},
        {"replace": {"i_out_30": "1e-4"}},
        {"drop": "c_i_5"},
        {"drop": "i_out_7"},
        {"extra": "r_tap 5e3\n"},
        {"extra": "r_source 50\n"},
        {"extra": "v_os_q 0 0\n"},
    ],
)
def test_bad_parameter_file_fails(workdir, tmp_path, case):
    path = write_variant(tmp_path / "params.txt", **case)
    with pytest.raises(ModelError):
        simulate(path, workdir, "dc", 10)


def test_missing_parameter_file_fails(workdir, tmp_path):
    with pytest.raises(ModelError):
        simulate(str(tmp_path / "absent.txt"), workdir, "dc", 10)


def test_self_test_reads_five_times_the_offset(workdir, tmp_path):
    print("test mode with the integrator offset at -10, 0 and +10 mV")
    offset = 10e-3
    settings = read_settings()
    c1 = settings["c1_3"]
    tap = settings["r_tap"] + settings["r_short"]
    gain = 1 + settings["c_t_3"] / c1 + PERIOD_S / (tap * c1)
    print(f"expected gain {gain:.2f}")
    assert gain == pytest.approx(5.0, rel=0.1)

    densities = {}
    for value in (-offset, 0.0, offset):
        path = write_variant(tmp_path / f"offset_{value}.txt", replace={"v_os_int": repr(value)})
        bits = simulate(path, workdir, "test", 1000, settle=200)
        densities[value] = bits.mean()
        print(f"v_os_int {value * 1e3:+.0f} mV: density {densities[value]:.4f}")

    # A positive offset holds eps above VCM, which takes more zeros.
    measured = (densities[-offset] - densities[offset]) / (2 * offset / (2 * FULL_SCALE_V))
    print(f"measured gain {measured:.2f}")
    assert densities[0.0] == pytest.approx(0.5, abs=0.01)
    assert measured == pytest.approx(gain, rel=0.1)
