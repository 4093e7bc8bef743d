import numpy as np
import pytest

from dac import noise
from dac.metrics import MeasurementError

MOS = "onoise.m.xdut.xloop.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5"


def write_raw(path, names, table, flags="real", plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz", cut=0):
    header = [f"Title: * test", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


# raw file

def test_raw_file_reads_back_each_vector(tmp_path):
    table = [[1.0, 2e-16, -3e-18], [10.0, 4e-16, 5e-18]]
    vectors = noise.read_raw(write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum", MOS + ".id"], table), "Spectral")
    assert list(vectors) == ["frequency", "onoise_spectrum", MOS + ".id"]
    assert vectors["frequency"].tolist() == [1.0, 10.0]
    assert vectors[MOS + ".id"].tolist() == [-3e-18, 5e-18]


@pytest.mark.parametrize("change", [{"cut": 8}, {"flags": "complex"}, {"plot": "Integrated Noise"}])
def test_truncated_complex_or_other_plot_fails(tmp_path, change):
    path = write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [[1.0, 2.0], [2.0, 3.0]], **change)
    with pytest.raises(MeasurementError):
        noise.read_raw(path, "Spectral")


def test_missing_or_text_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1.0\n")
    with pytest.raises(MeasurementError):
        noise.read_raw(tmp_path / "text.raw")


# sources and groups

def test_sources_are_filed_under_their_devices():
    vector = np.ones(2)
    names = ["frequency", "onoise_spectrum", MOS, MOS + ".id", MOS + ".1overf",
             "onoise_r.xdut.xloop.xcore.x8.x0.rbody", "onoise_r.xdut.xloop.xcore.x8.x0.rbody_thermal",
             "onoise_r.xdut.xloop.xcore.x8.x0.rhead_thermal", "onoise_rcode0", "onoise_rcode0_thermal",
             "onoise_r.xdut.xloop.xcore.rnoise_x2_thermal", "onoise_rnoise_xswitch_thermal"]
    sources = noise.leaf_sources({name: vector for name in names})
    assert set(sources) == {("xdut.xloop.xcore.x2", "id"), ("xdut.xloop.xcore.x2", "1overf"),
                            ("xdut.xloop.xcore.x8", "rbody_thermal"), ("xdut.xloop.xcore.x8", "rhead_thermal"),
                            ("rcode0", "thermal"), ("xdut.xloop.xcore.x2", "hand_thermal"), ("xswitch", "hand_thermal")}


def test_unknown_vector_fails():
    with pytest.raises(MeasurementError):
        noise.leaf_sources({"frequency": np.ones(2), "v(out)": np.ones(2)})
    with pytest.raises(MeasurementError):
        noise.leaf_sources({"frequency": np.ones(2)})


CORE = """* core
.subckt dac_core vdd vss vref vret sum out
X0 vref vdd b_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X1 sum vdd f7_foot vret sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X2 t4_foot sum_t4 sum vret sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X8 t4_s2 t4_top vss sky130_fd_pr__res_high_po_0p35 l=65.37
X10 vref t5_top vss sky130_fd_pr__res_high_po_1p41 l=18.98
X26 out f6_top vss sky130_fd_pr__res_high_po_0p35 l=264.37
X28 f2_mid f2_foot vss sky130_fd_pr__res_high_po_1p41 l=172.5
X42 b5_mid b5_foot vss sky130_fd_pr__res_high_po_1p41 l=172.5
X60 out sum sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
"""


def test_core_devices_are_grouped_by_their_nets():
    assert noise.core_groups(CORE) == {"x0": "trim", "x1": "switches", "x2": "switches", "x8": "trim", "x10": "trim",
                                       "x26": "feedback", "x28": "feedback", "x42": "ladder", "x60": None}


def test_core_device_of_no_group_fails():
    with pytest.raises(MeasurementError):
        noise.core_groups(CORE.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__pnp_05v5"))
    with pytest.raises(MeasurementError):
        noise.core_groups(CORE.replace("dac_core", "other"))


def test_devices_outside_the_core_are_grouped_by_block():
    core = noise.core_groups(CORE)
    assert noise.group_of("xdut.xloop.xcore.x42", core) == "ladder"
    assert noise.group_of("xdut.xloop.xopamp.xin_n", core) == "opamp"
    assert noise.group_of("xdut.xloop.xdecoder.xdrv_t1.xsum_pa", core) == "decoder"
    assert noise.group_of("xdut.xloop.xshift_code9.xset_n", core) == "level_shifters"
    assert noise.group_of("rreference", core) == "bench"
    for device in ("xdut.xloop.xcore.x60", "xdut.xloop.xcore.x99", "xdut.xloop.xother.x1"):
        with pytest.raises(MeasurementError):
            noise.group_of(device, core)


def test_replaced_channel_noise_is_dropped_and_needs_its_generator():
    sources = {("a", "id"): np.array([-5.0]), ("a", "rd"): np.array([1.0]), ("a", "hand_thermal"): np.array([3.0]),
               ("b", "id"): np.array([2.0])}
    kept = noise.corrected_sources(sources, ["a"])
    assert set(kept) == {("a", "rd"), ("a", "hand_thermal"), ("b", "id")}
    with pytest.raises(MeasurementError):
        noise.corrected_sources(sources, ["b"])


def test_sources_must_add_up_to_the_output():
    sources = {("a", "id"): np.array([1.0, 2.0]), ("b", "thermal"): np.array([3.0, 1.0])}
    noise.check_sum(sources, np.array([4.0, 3.0]))
    with pytest.raises(MeasurementError):
        noise.check_sum({("a", "id"): sources[("a", "id")]}, np.array([4.0, 3.0]))


# integration and shares

def test_white_and_flicker_noise_integrate_exactly_on_a_coarse_grid():
    frequency = np.logspace(0, 6, 7)
    assert noise.integrate(frequency, np.full(7, 4e-16)) == pytest.approx(4e-16 * (1e6 - 1), rel=1e-12)
    assert noise.integrate(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * np.log(1e6), rel=1e-12)
    # the bench's grid of ten points a decade holds a white floor under flicker noise within 0.1 %
    grid = np.logspace(0, 6, 61)
    both = noise.integrate(grid, 4e-16 + 1e-12 / grid)
    assert both == pytest.approx(4e-16 * (1e6 - 1) + 1e-12 * np.log(1e6), rel=1e-3)


def test_a_negative_segment_is_taken_as_a_straight_line():
    assert noise.integrate([1.0, 3.0], [-1.0, 2.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("frequency, density", [([1.0, 1.0], [1.0, 1.0]), ([2.0, 1.0], [1.0, 1.0]),
                                                ([0.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, np.nan]), ([1.0], [1.0])])
def test_bad_grid_or_density_fails(frequency, density):
    with pytest.raises(MeasurementError):
        noise.integrate(frequency, density)


def test_shares_in_both_orders():
    frequency = np.array([1.0, 2.0])
    first = noise.shares(frequency, {"opamp": np.full(2, 3.0), "ladder": np.full(2, 1.0)})
    second = noise.shares(frequency, {"ladder": np.full(2, 1.0), "opamp": np.full(2, 3.0)})
    for found in (first, second):
        assert found["opamp"] == pytest.approx((3.0, 0.75))
        assert found["ladder"] == pytest.approx((1.0, 0.25))


def test_negative_or_missing_share_fails():
    frequency = np.array([1.0, 2.0])
    with pytest.raises(MeasurementError):
        noise.shares(frequency, {"opamp": np.full(2, 3.0), "switches": np.full(2, -0.1)})
    with pytest.raises(MeasurementError):
        noise.shares(frequency, {"opamp": np.full(2, 3.0), "switches": np.array([np.nan, 0.0])})
    with pytest.raises(MeasurementError):
        noise.shares(frequency, {"opamp": np.zeros(2)})


def test_density_is_read_on_the_grid_only():
    frequency = np.logspace(0, 6, 61)
    density = 1e-16 * (1 + 1e3 / frequency)
    assert noise.density_at(frequency, density, 1e3) == pytest.approx(2e-16)
    assert noise.density_at(frequency, density, 1e5) == pytest.approx(1.01e-16)
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, density, 1.5e3)
    with pytest.raises(MeasurementError):
        noise.density_at(frequency, -density, 1e3)


def test_integral_against_ngspice():
    noise.check_integral(1.005, 1.0)
    for value in (1.02, 0.98, np.nan):
        with pytest.raises(MeasurementError):
            noise.check_integral(value, 1.0)


# known answers

def test_resistor_noise_is_four_kt_r():
    density = 4 * 1.380649e-23 * 300.15 * 40e3
    assert noise.known_answer(density, 40e3, 27, (0.98, 1.02)) == pytest.approx(1.0, rel=1e-9)
    for wrong in (2 * density, -density, density * 398.15 / 300.15):
        with pytest.raises(MeasurementError):
            noise.known_answer(wrong, 40e3, 27, (0.98, 1.02))
    with pytest.raises(MeasurementError):
        noise.known_answer(np.nan, 40e3, 27, (0.98, 1.02))


def test_triode_devices_in_both_orders():
    values = {"on": (2e-3, 0.006, 1.1), "saturated": (1e-6, 0.8, 0.2), "off": (1e-12, 0.0, 0.05)}
    assert sorted(noise.triode(values)) == ["off", "on"]
    assert sorted(noise.triode(dict(reversed(list(values.items()))))) == ["off", "on"]
    with pytest.raises(MeasurementError):
        noise.triode({"broken": (np.nan, 0.0, 1.0)})


def test_generators_sit_across_each_channel():
    text = """* cells
.subckt cell a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xr a y vss sky130_fd_pr__res_high_po_1p41 l=10
.ends
xtop a 0 b 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
"""
    lines = noise.generators(text).splitlines()
    index = lines.index("+ ad=0.58 as=0.58 pd=4.58 ps=4.58")
    assert lines[index + 1:index + 3] == ["rnoise_xp y vdd 1e18", "rcancel_xp y vdd -1e18 noisy=0"]
    assert sum(line.startswith("rnoise_") for line in lines) == 1
    assert noise.generator_names("xdut.xloop.xcore.x2") == ("r.xdut.xloop.xcore.rnoise_x2", "r.xdut.xloop.xcore.rcancel_x2")


def test_group_spectra_add_each_device_to_its_block():
    core = noise.core_groups(CORE)
    sources = {("xdut.xloop.xcore.x42", "rbody_thermal"): np.array([1.0, 2.0]),
               ("xdut.xloop.xcore.x28", "rbody_thermal"): np.array([4.0, 4.0]),
               ("xdut.xloop.xcore.x28", "rhead_thermal"): np.array([1.0, 0.0]),
               ("xdut.xloop.xopamp.xin_n", "id"): np.array([7.0, 1.0])}
    spectra = noise.group_spectra(sources, core, 2)
    assert spectra["ladder"].tolist() == [1.0, 2.0]
    assert spectra["feedback"].tolist() == [5.0, 4.0]
    assert spectra["opamp"].tolist() == [7.0, 1.0]
    assert spectra["decoder"].tolist() == [0.0, 0.0]
    with pytest.raises(MeasurementError):
        noise.group_spectra(sources, core, 3)
