import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import coefficients as co  # noqa: E402
import networks  # noqa: E402
import noise  # noqa: E402
from spicerun import BenchError  # noqa: E402


@pytest.fixture(scope="module")
def table():
    return co.read_table(ROOT / "model/branches.csv")


# TIME-STEPPED CHARGE MODEL
# Every plate is followed through both phases, independently of the transfer functions under test.

def bottom(branch, outputs, phase):
    """Differential bottom-plate voltage of a branch, from the cross-wiring that its sign stands for."""
    if branch.kind == "integrating":
        return outputs[branch.integrator - 1]
    if branch.source == "in":
        return 0.0
    source = outputs[int(branch.source[1]) - 1]
    if branch.kind == "delayed":
        return branch.sign * source if phase == 1 else 0.0
    return -branch.sign * source


def solve_outputs(branches, members, errors, charges):
    """Outputs that put `charges` on the islands made of `members` at summing-node voltages `errors`."""
    def island(outputs):
        total = np.zeros(3, complex)
        for branch in branches:
            if branch.kind in members:
                k = branch.integrator - 1
                total[k] += branch.value * (errors[k] - bottom(branch, outputs, 2))
        return total

    base = island(np.zeros(3, complex))
    matrix = np.column_stack([island(np.eye(3)[j]) - base for j in range(3)])
    return np.linalg.solve(matrix, charges - base)


def stepped(branches, periods, integrator, at_phi2=None, at_phi1=None, floating=None, parasitic=0.0):
    """Output samples (end of phi1) for error sequences at one summing node and a charge left on its floating
    branches' top plates at the end of each phi2."""
    parasitics = np.zeros(3)
    parasitics[integrator - 1] = parasitic
    zero = np.zeros(periods, complex)
    at_phi2 = zero if at_phi2 is None else at_phi2
    at_phi1 = zero if at_phi1 is None else at_phi1
    floating = zero if floating is None else floating
    held_charge = np.zeros(3, complex)
    float_charge = {}
    samples = []
    for n in range(periods):
        # phi1: only the integrating and unswitched plates stay on each node
        error = np.zeros(3, complex)
        error[integrator - 1] = at_phi1[n]
        held = solve_outputs(branches, ("integrating", "unswitched"), error, held_charge - parasitics * error)
        samples.append(held[2])
        total = held_charge.copy()
        for branch in branches:
            k = branch.integrator - 1
            if branch.kind == "delayed":
                total[k] += branch.value * (0.0 - bottom(branch, held, 1))
            elif branch.kind == "floating":
                total[k] += float_charge.get(branch.name, 0.0)

        # phi2: every plate joins its node; the switched ones leave it at the end
        error = np.zeros(3, complex)
        error[integrator - 1] = at_phi2[n]
        outputs = solve_outputs(branches, co.KINDS, error, total - parasitics * error)
        held_charge = total.copy()
        for branch in branches:
            k = branch.integrator - 1
            if branch.kind in ("direct", "delayed", "floating"):
                plate = branch.value * (error[k] - bottom(branch, outputs, 2))
                if branch.kind == "floating" and k == integrator - 1:
                    plate += floating[n]
                if branch.kind == "floating":
                    float_charge[branch.name] = plate
                held_charge[k] -= plate
    return np.array(samples)


def tone(frequency, periods):
    return np.exp(2j * math.pi * frequency * co.T * np.arange(periods))


@pytest.mark.parametrize("integrator", [1, 2, 3])
def test_noise_transfer_at_dc_is_the_offset_gain(table, integrator):
    at_phi2, at_phi1 = co.noise_transfers(table, [0.0], integrator)
    gain = co.offset_gains(table)[integrator - 1]
    assert (at_phi2 + at_phi1)[0].real == pytest.approx(gain, rel=1e-9)
    assert abs((at_phi2 + at_phi1)[0].imag) < 1e-9
    assert gain > 1.0


@pytest.mark.parametrize("integrator", [1, 2, 3])
def test_noise_transfer_at_dc_is_the_offset_gain_in_the_stepped_model(table, integrator):
    periods = 6000
    output = stepped(table, periods, integrator, np.ones(periods), np.ones(periods))
    assert output[-1].real == pytest.approx(co.offset_gains(table)[integrator - 1], rel=1e-4)


@pytest.mark.parametrize("integrator,frequency", [(1, 150e3), (2, 380e3), (3, 60e3), (1, 1.1e6)])
def test_noise_transfers_match_the_stepped_model(table, integrator, frequency):
    periods = 6000
    drive = tone(frequency, periods)
    at_phi2, at_phi1 = co.noise_transfers(table, [frequency], integrator, parasitic=11.0)
    by_phi2 = stepped(table, periods, integrator, at_phi2=drive, parasitic=11.0)
    by_phi1 = stepped(table, periods, integrator, at_phi1=drive, parasitic=11.0)
    assert by_phi2[-1] / drive[-1] == pytest.approx(at_phi2[0], rel=1e-4, abs=1e-6)
    assert by_phi1[-1] / drive[-1] == pytest.approx(at_phi1[0], rel=1e-4, abs=1e-6)


def test_parasitic_moves_only_the_hold_and_the_kept_charge(table):
    plain = co.noise_transfers(table, [200e3], 1)
    loaded = co.noise_transfers(table, [200e3], 1, parasitic=30.0)
    assert abs(loaded[1][0]) > 1.2 * abs(plain[1][0])
    assert (loaded[0] + loaded[1])[0] != pytest.approx((plain[0] + plain[1])[0])
    dc = co.noise_transfers(table, [0.0], 1, parasitic=30.0)
    assert (dc[0] + dc[1])[0].real == pytest.approx(co.offset_gains(table)[0], rel=1e-9)


def test_floating_charge_is_held_through_phi1_only(table):
    periods = 6000
    frequency = 250e3
    drive = tone(frequency, periods)
    output = stepped(table, periods, 1, floating=drive)
    z_inv = np.exp(-2j * math.pi * frequency * co.T)
    expected = -z_inv * co.held_charge_response(table, [frequency], 1)[0]
    assert output[-1] / drive[-1] == pytest.approx(expected, rel=1e-4)
    assert abs(co.held_charge_response(table, [1.0], 1)[0]) < 1e-6


def test_hold_response_of_a_lone_integrator():
    branches = [co.Branch("ci", 1, "v1", "integrating", 1, 40.0), co.Branch("cu", 1, "v3", "unswitched", 1, 10.0),
                co.Branch("cj", 2, "v2", "integrating", 1, 30.0), co.Branch("ck", 3, "v3", "integrating", 1, 20.0)]
    assert co.hold_response(branches, 1, parasitic=6.0) == pytest.approx([56 / 40, 0.0, 0.0])
    assert co.hold_response(branches, 3) == pytest.approx([0.25, 0.0, 1.0])


# BAND AND FOLDING

def test_log_band_integral_of_flicker_noise():
    band = noise.band_grid()
    assert band[0] == 1.0 and band[-1] == pytest.approx(400e3)
    assert noise.band_power(1.0 / band, band, 1.0, 400e3) == pytest.approx(math.log(400e3), rel=1e-4)
    assert noise.band_power(np.ones_like(band), band, 20e3, 400e3) == pytest.approx(380e3, rel=1e-3)


def test_white_noise_folds_into_twice_the_number_of_periods():
    top = 25 * co.FS
    frequency = np.geomspace(1.0, top, 3000)
    band = noise.band_grid()
    base, aliases = noise.folded(frequency, np.full_like(frequency, 4e-18), band)
    assert base == pytest.approx(np.full_like(band, 4e-18), rel=1e-9, abs=0)
    assert base + aliases == pytest.approx(np.full_like(band, 2 * 25 * 4e-18), rel=1e-6, abs=0)


def test_folding_needs_a_sweep_past_fs():
    frequency = np.geomspace(1.0, 0.5 * co.FS, 100)
    with pytest.raises(BenchError):
        noise.folded(frequency, np.ones_like(frequency), noise.band_grid())


def test_hold_ratio_known_and_inconsistent():
    frequency = np.geomspace(1.0, 1e9, 451)
    summing = 1e-14 / frequency + 1e-16
    assert noise.hold_ratio(frequency, summing, 1.3**2 * summing) == pytest.approx(1.3)
    with pytest.raises(BenchError):
        noise.hold_ratio(frequency, summing, 1.3**2 * summing + 1e-16)


def test_common_part_takes_the_smaller_phase_in_either_order(table):
    frequency = np.geomspace(1.0, 0.9 * co.FS * 2, 800)
    inside = np.where(frequency < 1e6, 1.0, 0.0)
    band = noise.band_grid(1.0, 1e3)
    low, high = (frequency, 1e-16 * inside), (frequency, 3e-16 * inside)
    at_phi2, at_phi1 = co.noise_transfers(table, band, 1)
    for first, second in ((low, high), (high, low)):
        parts = noise.ota_density(table, 1, {1: first, 2: second}, 0.0, band)
        assert parts["common"] == pytest.approx(np.abs(at_phi2 + at_phi1) ** 2 * 1e-16, rel=1e-6, abs=0)
        extra = parts["phase1"] if first is high else parts["phase2"]
        transfer = at_phi1 if first is high else at_phi2
        assert extra == pytest.approx(np.abs(transfer) ** 2 * 2e-16, rel=1e-6, abs=0)
        # At DC the hold transfer is nil, so OTA 1 gives its offset gain squared times the phase 2 density.
        assert sum(parts.values())[0] == pytest.approx(co.offset_gains(table)[0] ** 2 * second[1][0], rel=1e-3, abs=0)


# NOISE FILES

def test_garbled_or_missing_spectra_fail(tmp_path):
    with pytest.raises(BenchError):
        noise.read_spectrum(tmp_path / "absent.dat")
    (tmp_path / "bad.dat").write_text("1 2e-9\n10 nan\n")
    with pytest.raises(BenchError):
        noise.read_spectrum(tmp_path / "bad.dat")
    (tmp_path / "short.dat").write_text("frequency onoise_spectrum\n1 2e-9 3\n10 2e-9 3\n")
    with pytest.raises(BenchError):
        noise.read_sources(tmp_path / "short.dat")


def test_sources_split_into_amplifier_and_branch_switches(tmp_path):
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xnet12.xota.xm1.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xnet12.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id",
             "onoise.m.xnet12.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf",
             "onoise_r.xnet12.xbias.xrn.x0.rend1", "onoise_r.xnet12.xbias.xrn.x0.rend1_thermal",
             "onoise.m.xnet12.xs_cin_direct_p_top.xmn.msky130_fd_pr__nfet_01v8_lvt"]
    amplifier, resistor, switch = 3e-9, 1e-9, 2e-9
    total = math.sqrt(amplifier**2 + resistor**2 + switch**2)
    rows = [[f, f, 1.0, total, amplifier, amplifier * 0.6, amplifier * 0.8, resistor, resistor, switch] for f in (1.0, 10.0)]
    path = tmp_path / "net12_sum.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    frequency, density, devices = noise.read_sources(path)
    counted, switches = noise.split_sources(density, devices, "xnet12")
    assert counted == pytest.approx([amplifier**2 + resistor**2] * 2, rel=1e-6, abs=0)
    assert switches == pytest.approx([switch**2] * 2, rel=1e-6, abs=0)
    devices.pop(names[-1])
    with pytest.raises(BenchError):
        noise.split_sources(density, devices, "xnet12")


# PHASE NETWORKS ON THE ARRAY

def test_array_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends\n.SUBCKT warlet_caps CI1_P_T ci1_p_b\n+ ci1_n_t ci1_n_b VSS params: w=1\n.ends\n")
    assert networks.array_ports(netlist) == ["ci1_p_t", "ci1_p_b", "ci1_n_t", "ci1_n_b", "vss"]
    netlist.write_text("* cells\n.subckt other a b\n.ends\n")
    with pytest.raises(BenchError):
        networks.array_ports(netlist)
    with pytest.raises(BenchError):
        networks.array_ports(tmp_path / "absent.spice")


def test_array_instance_maps_every_port_and_no_stranger():
    plates = {"ci1_p_t": "sum_p", "ci1_p_b": "outp"}
    assert networks.array_instance(["ci1_p_b", "vss", "ci1_p_t"], plates) == "xarray outp 0 sum_p warlet_caps"
    with pytest.raises(BenchError):
        networks.array_instance(["ci1_p_b", "ci1_p_t", "sub"], plates)
    with pytest.raises(BenchError):
        networks.array_instance(["ci1_p_b", "vss"], plates)


@pytest.mark.parametrize("integrator,phase", [(k, p) for k in (1, 2, 3) for p in (1, 2)])
def test_phase_networks_use_one_whole_array(table, integrator, phase):
    ports = networks.array_ports(ROOT / "cells/warlet_caps.spice")
    settled = {"sum_p": 0.45, "sum_n": 0.45, "cmfb": 0.74, "out_p": 0.9, "out_n": 0.9, "outcm": 0.9}
    deck = networks.network(table, integrator, phase, settled, ports)
    instances = [line.split() for line in deck.splitlines() if line.startswith("xarray")]
    assert len(instances) == 1 and len(instances[0]) == len(ports) + 2
    nets = dict(zip(ports, instances[0][1:-1]))
    assert "sky130_fd_pr__cap_mim_m3_1 w=5" not in deck
    own = f"ci{integrator}"
    assert (nets[f"{own}_p_t"], nets[f"{own}_n_t"], nets[f"{own}_p_b"]) == ("sum_p", "sum_n", "outp")
    switched = [branch for branch in table if branch.integrator == integrator and branch.kind in ("direct", "delayed", "floating")]
    for branch in switched:
        top = nets[f"{branch.name}_p_t"]
        assert top == (f"{branch.name}_p_t" if phase == 2 else ("vcmi" if branch.source != f"v{integrator}" else f"{branch.name}_p_t"))
        if phase == 2:
            assert f"xs_{branch.name}_p_top {branch.name}_p_t sum_p on 0 warlet_nsw" in deck
    for port, net in nets.items():
        if net not in ("vcmi", "vcm", "other_out", "0"):
            assert f"cwire_{net} {net} 0 10.0f" in deck
    assert "rsettled_sum_p sum_p tie_sum_p 1e11 noisy=0" in deck


@pytest.mark.parametrize("integrator,phase", [(k, p) for k in (1, 2, 3) for p in (1, 2)])
def test_dc_paths_of_capacitor_only_nodes_are_noiseless(table, integrator, phase):
    ports = networks.array_ports(ROOT / "cells/warlet_caps.spice")
    settled = {"sum_p": 0.45, "sum_n": 0.45, "cmfb": 0.74, "out_p": 0.9, "out_n": 0.9, "outcm": 0.9}
    deck = networks.network(table, integrator, phase, settled, ports)
    ties = [line for line in deck.splitlines() if line.startswith(("rservo_", "rsettled_"))]
    assert len(ties) == 6
    assert all(line.endswith("noisy=0") for line in ties)
