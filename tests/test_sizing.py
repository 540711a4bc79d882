# =============================================================================
# test_sizing.py  sizing of the pixel from a case
# =============================================================================

import dataclasses
import hashlib
import math
import re
import shutil

import pytest

from gmci import (cases, cycles, design, gmid, netlist, operating, passives, pixel, sizing,
                  sizing_file, spice, theory)
from gmci.cli import main as gmci
from gmci.opamp import opamp_devices
from gmci.technology import technology

CHARGE = 1.602176634e-19


@pytest.fixture(scope="session")
def tech():
    return technology()


@pytest.fixture(scope="session")
def reference(tech):
    case = cases.load_case("reference")
    return case, *sizing.size(case, tech)


def variant(tmp_path, name, **changes):
    """The reference case with some options changed, written by gmci case new."""
    options = {"mode": "psi", "cdet_pf": "0.2", "rd_gohm": "1", "bias_v": "0.1",
               "signal_pa": "20", "signal_direction": "into", "signal_shape": "square",
               "background_na": "1", "background_direction": "into", "f_khz": "20",
               "tau_us": ["22.5", "2.5", "22.5", "2.5"], "m": "64", "n": "1"}
    options.update(changes)
    argv = ["case", "new", name, "--chopper"]
    for key, value in options.items():
        argv += [f"--{key.replace('_', '-')}", *(value if isinstance(value, list) else [value])]
    argv += ["--out", str(tmp_path / f"{name}.toml"), "--force"]
    assert gmci(argv) == 0
    return cases.load_case(tmp_path / f"{name}.toml")


# =============================================================================
# Hand calculations
# =============================================================================

def test_c1_from_eta_by_hand(reference, tech):
    # eta of 0.87 at the low MiM corner as the eta bench reads it. The packet
    # flows from 12.2 to 12.7 us and the bench reads until 15.2 us, while Rd of
    # 1 Gohm drains node in through (C1 + Cdet + Cp), about 2.0 ms: 0.14% is lost.
    # So C1 >= 0.8712 / 0.1288 x 0.26 pF = 1.758 pF at the low corner, in two
    # units: side = sqrt(1.758 pF / 2 / 1.78 fF/um2) - 0.055 um = 22.17 um.
    case, opamp, sized = reference
    low = tech.mim["low"]
    ctot = 1.758e-12 + 0.26e-12
    drained = math.exp(-2.75e-6 / (1e9 * ctot))
    assert 1 - drained == pytest.approx(0.0014, abs=1e-4)
    assert 0.87 / drained / (1 - 0.87 / drained) * 0.26e-12 == pytest.approx(1.758e-12, rel=2e-3)
    assert sized.c1_units == 2 and sized.c1_side == pytest.approx(22.17, abs=0.02)

    # and one grid step less would miss it
    def bench(side):
        c1 = low.capacitance(side, side, 2)
        return pixel.eta_bench(theory.injection_efficiency(c1, 0.2e-12, 60e-15), case,
                               c1 + 0.26e-12)
    assert bench(sized.c1_side) >= 0.87 > bench(round(sized.c1_side - 0.01, 6))
    assert sized.figures["eta_low_mim"] >= pixel.ETA_ROW


def test_eta_bench_packet_matches_the_template():
    text = netlist.render_bench("eta", design.load_sizing(design.sizing_path("reference")),
                                "test")
    packet = re.search(r"pwl\(0 0 ([\d.]+)u 0 [\d.]+u \{packet\}\s*\+\s*([\d.]+)u", text)
    window = re.search(r"meas tran charge_packet integ i\(Vpin\) from=[\d.]+u to=([\d.]+)u", text)
    assert packet and window
    assert (float(packet.group(1)), float(packet.group(2))) == pixel.ETA_PACKET_US
    assert float(window.group(1)) == pixel.ETA_WINDOW_END_US


def test_rd_drains_the_signal_by_hand(tech):
    # A 50 Mohm detector on 0.2 pF, Cp 60 fF and C1 2.4 pF (2.66 pF, 133 us):
    # a 22.5 us window keeps about 1 - 22.5 / (2 x 133) = 91.5% of its charge
    # (92.0% with the exponential), and the per-phase network loses the same
    # share of V_A - V_B.
    rd, ctot = 50e6, 2.4e-12 + 0.26e-12
    assert pixel.kept(22.5e-6, rd, ctot) == pytest.approx(1 - 22.5e-6 / (2 * rd * ctot),
                                                          abs=6e-3)
    assert pixel.kept(22.5e-6, rd, ctot) == pytest.approx(0.920, abs=1e-3)
    timing = theory.Timing(22.5e-6, 2.5e-6, 22.5e-6, 2.5e-6, 64)

    def gain(resistance):
        network = cycles.Network(c1=2.4e-12, c2=0.62e-12, cdet=0.2e-12, cp=60e-15, r1=5e3,
                                 r2=5e3, r3=5e3, a0=1e4, gbw=3e6, rd=resistance, bias=0.1)
        return cycles.rejection(network, timing, 20e-12, 1e-9).rejection.signal_gain

    assert gain(rd) / gain(math.inf) == pytest.approx(pixel.kept(22.5e-6, rd, ctot), rel=0.01)


def test_bias_current_adds_to_the_background():
    case = cases.load_case("reference")
    assert pixel.background(case) == pytest.approx(1e-9 + 0.1 / 1e9, rel=1e-12)
    bright = dataclasses.replace(case, rd=50e6)
    assert pixel.background(bright) == pytest.approx(3e-9, rel=1e-12)


def test_low_rd_case_grows_c1_and_predicts_its_loss(tech):
    low_rd = cases.load_case("low_rd")
    opamp, sized = sizing.size(low_rd, tech)
    figures = sized.figures
    assert figures["eta_bench"] >= 0.87
    assert figures["eta"] > 0.89
    ctot = sized.c1 + low_rd.cdet + pixel.CP
    assert figures["signal_kept"] == pytest.approx(pixel.kept(22.5e-6, 50e6, ctot), rel=1e-9)
    assert figures["background_total_na"] == pytest.approx(3.0, rel=1e-9)


def test_c2_from_the_one_sided_well_by_hand(reference, tech):
    # Below the reset level (vref - 0.15 V) C2 holds, at the low MiM corner:
    #   the well             1e6 x 1.602e-19 C          = 160.2 fC
    #   the leakage on vm    I_leak x 64 x 50 us
    #   the chopper          32 pairs x 0.125 fC         =   4.0 fC
    #   S2 and S3 turning off  64 x 0.06 fC x 1.0 / 0.5  =   7.68 fC at 1.0 um
    # and, in proportion to C1 / C2, the pumped offsets
    #   64 x (residual + 0.04 mV) + 3.5 x sigma of the reversing offset.
    case, opamp, sized = reference
    figures = sized.figures
    assert figures["c2_bound"] == "below"
    injection = 64 * 0.06e-15 * sized.switch_width / 0.5
    assert sized.switch_width == 1.0 and injection == pytest.approx(7.68e-15)
    charge = (1e6 * CHARGE + figures["leakage_pa_hot"] * 1e-12 * 64 * 50e-6 + 32 * 0.125e-15
              + injection)
    pumped = 64 * (figures["residual_mv_3p5sigma"] + 0.04) * 1e-3 \
        + 3.5 * figures["reversing_sigma_mv"] * 1e-3
    room = figures["vref_v"] - 0.15
    low = tech.mim["low"].capacitance(sized.c2_side, sized.c2_side, sized.c2_units)
    need = charge / low + sized.c1 / sized.c2 * pumped
    assert need <= room
    assert need == pytest.approx(figures["need_below_v"], rel=1e-6)

    # one grid step less would not hold it
    smaller = round(sized.c2_side - pixel.GRID, 6)
    low_smaller = tech.mim["low"].capacitance(smaller, smaller, sized.c2_units)
    nominal_smaller = tech.mim["nom"].capacitance(smaller, smaller, sized.c2_units)
    assert charge / low_smaller + sized.c1 / nominal_smaller * pumped > room

    # the storage well is C2 times the one-sided swing that the ramp bench reads
    assert figures["room_below_v"] == pytest.approx(room, abs=1e-12)
    assert figures["well_e"] == pytest.approx(sized.c2 * figures["swing_v"] / CHARGE, rel=1e-9)
    assert figures["swing_v_least"] == min(figures[f"swing_v_{corner}"]
                                           for corner in tech.corners)
    assert figures["well_e_least"] > 1e6


def stage_point(table, device, current, vds, vsb=0.0):
    """Vgs, gm and gds of a device carrying a current, from its corner's table."""
    width = device.w * device.m
    vgs = table.vgs_for_density(current / width, device.l, vds, vsb)
    return (vgs, table.lookup("gm_w", device.l, vgs, vds, vsb) * width,
            table.lookup("gds_w", device.l, vgs, vds, vsb) * width)


def hand_gain(devices, corner, settings, ibias, vref):
    """First stage and whole gain, as ratios, with both inputs at vref."""
    nfet, pfet = gmid.load("nfet_01v8", corner), gmid.load("pfet_01v8", corner)
    vdd = settings["vdd"]
    current = ibias * (settings["temp"] + 273.15) / (27 + 273.15)
    half, second = current / 2, current * devices["m7"].m

    # load diode, then the pair's source with its body effect
    vsg3 = 0.9
    for _ in range(20):
        vsg3 = stage_point(pfet, devices["m3"], half, vsg3)[0]
    _, _, gds3 = stage_point(pfet, devices["m3"], half, vsg3)
    source = 0.2
    for _ in range(20):
        source = vref - stage_point(nfet, devices["m1"], half, vdd - vsg3 - source, source)[0]
    _, gm1, gds1 = stage_point(nfet, devices["m1"], half, vdd - vsg3 - source, source)

    # second stage and its sink, with the output at vref
    _, gm6, gds6 = stage_point(pfet, devices["m6"], second, vdd - vref)
    _, _, gds7 = stage_point(nfet, devices["m7"], second, vref)

    first = gm1 / (gds1 + gds3)
    return first, first * gm6 / (gds6 + gds7)


def test_predicted_gain_by_hand(reference, tech):
    # A0 = gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7), from gm and gds per um
    # of the tables at each device's current and Vds. The bias is PTAT, so
    # its 0.5 uA at 27 C grows with absolute temperature. The least gain is
    # at ss_hot, about 39.7 dB in the first stage and 80.8 dB in all.
    case, opamp, sized = reference
    devices = opamp_devices(opamp, tech)
    gains = {corner: hand_gain(devices, corner, settings, opamp.ibias, sized.vref)
             for corner, settings in tech.corners.items()}
    db = {corner: 20 * math.log10(gain) for corner, (_, gain) in gains.items()}
    least = min(db, key=db.get)
    assert least == "ss_hot"
    assert 20 * math.log10(gains[least][0]) == pytest.approx(39.7, abs=0.5)
    assert sized.figures["gain_db_least"] == pytest.approx(db[least], abs=1.0)
    for corner in tech.corners:
        assert sized.figures[f"gain_db_{corner}"] == pytest.approx(db[corner], abs=1.0)
        assert opamp.first_gain_db[corner] == pytest.approx(
            20 * math.log10(gains[corner][0]), abs=1.0)


def test_vref_keeps_the_tail_and_the_switches(reference, tech):
    case, opamp, sized = reference
    vref = sized.figures["vref_v"]
    assert vref >= opamp.vref_needed - 1e-9
    worst = max(pixel.switch_resistance(tech, corner, sized.switch_width, vref)
                for corner in tech.corners)
    assert pixel.SETTLE_TAUS * 2 * worst * sized.c1 <= case.tau4


# =============================================================================
# Switches and the rejection at the slow corner
# =============================================================================

def test_switch_resistance_against_a_dc_run_of_the_switch_alone(tech):
    # 1 mV across a 1.0/0.15 um nfet with its source at 0.70 V, gate at 1.62 V,
    # body at 0 V, at ss and -40 C
    deck = "\n".join([
        "one switch", "Vg g 0 1.62", "Vs s 0 0.70", "Vd d s 0.5m",
        "Xs d g s 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29",
        ".control", "op", "let r = 0.5m/(-i(Vd))", "echo \"r = $&r\"", ".endc", ".end"])
    direct = spice.values(spice.run(spice.compose(deck, "ss", 1.62, -40.0)), "r")[0]
    table = pixel.switch_resistance(tech, "ss_cold", 1.0, 0.70)
    assert table == pytest.approx(direct, rel=0.01)
    # the narrow device is far weaker than the 2 um tables scaled to its width
    assert 15e3 < table < 40e3


@pytest.mark.parametrize("width, vref", [(0.6, 0.70), (1.0, 0.95), (1.0, 0.35)])
def test_switch_outside_its_table_fails(tech, width, vref):
    with pytest.raises(ValueError, match="width|vref"):
        pixel.switch_resistance(tech, "tt", width, vref)


def test_weak_switch_is_weaker_and_narrows_with_width(tech):
    settings = tech.corners["ss_cold"]
    weak = [operating.weak_switch_resistance(settings, width, 0.70)
            for width in operating.SWITCH_WIDTHS]
    typical = [pixel.switch_resistance(tech, "ss_cold", width, 0.70)
               for width in operating.SWITCH_WIDTHS]
    assert all(w > t for w, t in zip(weak, typical))
    spread = [w / t for w, t in zip(weak, typical)]
    assert spread[0] > spread[-1]


def test_reference_rejection_at_every_corner(reference):
    case, opamp, sized = reference
    figures = sized.figures
    corners = [key for key in figures if key.startswith("rejection_db_")
               and key != "rejection_db_weak_switch"]
    assert len(corners) == 5
    assert figures["rejection_db"] == min(figures[key] for key in corners)
    assert figures["rejection_db"] >= pixel.REJECTION_DESIGN
    assert figures["rejection_db_weak_switch"] >= pixel.REJECTION_DESIGN
    assert figures["weak_switch_corner"] == "ss_cold"


def fake_rejections(values, weak=80.0):
    """A stand-in for the per-phase model: rejections by corner from a width and C2."""
    def rejections(case, tech, timing, c1_sizes, caps, width, vref, responses, cp):
        found = values(width, caps.c2)
        nominal = {corner: stand_in(found.get(corner, 80.0)) for corner in tech.corners}
        spread = {corner: stand_in(found.get("weak", weak)) for corner in tech.corners}
        return nominal, spread
    return rejections


def stand_in(db):
    rejection = theory.Rejection(db, 1.0, 1.0, 1.0, 1.0, False)
    return cycles.Result(rejection, cycles.Drops(0.0, 0.0, 0.0, 0.0), 0.0)


@pytest.mark.parametrize("worst, other", [("ss_cold", "tt"), ("tt", "ss_cold")])
def test_switches_grow_until_the_least_corner_reaches_50_db(monkeypatch, tech, worst, other):
    # 49.99 dB at the worst corner below 1.5 um, 50.01 dB from there on
    def values(width, c2):
        return {worst: 50.01 if width >= 1.5 else 49.99, other: 70.0}
    monkeypatch.setattr(sizing, "rejections", fake_rejections(values))
    opamp, sized = sizing.size(cases.load_case("reference"), tech)
    assert sized.switch_width == 1.5
    assert sized.figures["rejection_corner"] == worst
    assert sized.figures["rejection_db"] == 50.01


def test_c2_grows_for_the_rejection_after_the_widest_switch(monkeypatch, tech):
    # 50.01 dB only once C2 passes 0.9 pF: every width is tried at the least
    # C2 first, then C2 grows by 1.25 and the narrowest switches come back
    def values(width, c2):
        return {"ss_cold": 50.01 if c2 > 0.9e-12 else 49.99}
    monkeypatch.setattr(sizing, "rejections", fake_rejections(values))
    opamp, sized = sizing.size(cases.load_case("reference"), tech)
    assert sized.c2 > 0.9e-12 and sized.figures["c2_growth"] == pytest.approx(1.25 ** 2)
    assert sized.switch_width == 0.5
    assert opamp.ibias == pytest.approx(0.5e-6)


@pytest.mark.parametrize("weak, width", [(50.01, 0.5), (49.99, None)])
def test_weak_switch_just_inside_and_past_50_db(monkeypatch, tech, weak, width):
    monkeypatch.setattr(sizing, "rejections", fake_rejections(lambda width, c2: {}, weak))
    case = cases.load_case("reference")
    if width is None:
        with pytest.raises(design.SizingError, match=r"^timing\.tau2_us: the rejection reaches "
                                                     r"80\.00 dB at \w+ and 49\.99 dB with a "
                                                     r"weak switch .* 50 dB needed, with C2 = "):
            sizing.size(case, tech)
    else:
        assert sizing.size(case, tech)[1].switch_width == width


@pytest.mark.parametrize("first, second", [(49.0, 49.5), (49.5, 49.0)])
def test_rejection_refusal_gives_the_closest_trial(monkeypatch, tech, first, second):
    # two widths reach different rejections, in both orders; the refusal gives
    # the better one and its sizes
    def values(width, c2):
        return {"ss_cold": first if width == 0.5 else second}
    monkeypatch.setattr(sizing, "rejections", fake_rejections(values))
    with pytest.raises(design.SizingError) as refused:
        sizing.size(cases.load_case("reference"), tech)
    message = str(refused.value)
    assert "reaches 49.50 dB at ss_cold" in message
    assert ("S1 to S3 0.5 um" in message) is (first == 49.5)


def test_slewing_dump_names_the_background_too(monkeypatch, tech):
    monkeypatch.setattr(sizing, "rejections", fake_rejections(lambda width, c2: {}, 49.0))
    monkeypatch.setattr(sizing, "dump_slews", lambda *args: True)
    with pytest.raises(design.SizingError, match=r"^timing\.tau2_us, background\.current_na: "):
        sizing.size(cases.load_case("reference"), tech)


def test_dump_slews_just_past_the_slew_rate(reference, tech):
    # The dump's first rate is the step I tau1 / C2 times 2 pi GBW C2 / (C1 + C2),
    # and the op-amp slews at the least of its tail into Cc and its sink into
    # the 0.5 pF load and C2, with the PTAT current of each corner. The current
    # is the background and Vbias / Rd (0.1 nA).
    case, opamp, sized = reference
    responses = {corner: (1e4, 2e6) for corner in tech.corners}
    currents = [opamp.ibias * tech.ptat_factor(corner) for corner in tech.corners]
    slew = min(min(current / opamp.cc, current * opamp.sink_units / (0.5e-12 + sized.c2))
               for current in currents)
    threshold = slew * (sized.c1 + sized.c2) / (case.tau1 * 2 * math.pi * 2e6)
    assert 5e-9 < threshold < 50e-9
    for factor, slews in ((1.01, True), (0.99, False)):
        bright = dataclasses.replace(case, background=threshold * factor - 0.1e-9)
        assert pixel.dump_slews(bright, opamp, tech, sized.c1, sized.c2, responses) is slews


# =============================================================================
# C2 before a refusal
# =============================================================================

def test_short_dump_grows_c2_to_settle_by_hand(tech):
    # tau2 of 1.4 us: 7 (C1 + C2) / (2 pi GBW C2) <= 1.4 us at the least measured
    # GBW gives C2 >= 7 C1 / (2 pi GBW 1.4 us - 7)
    case = dataclasses.replace(cases.load_case("short_dump"), tau2=1.4e-6, tau4=3.6e-6)
    opamp, sized = sizing.size(case, tech)
    figures = sized.figures
    gbw = figures["gbw_mhz_least"] * 1e6
    assert figures["c2_bound"] == "settle"
    assert sized.c2 >= 7 * sized.c1 / (2 * math.pi * gbw * 1.4e-6 - 7)
    assert figures["dump_settle_us"] <= 1.4
    smaller = round(sized.c2_side - pixel.GRID, 6)
    c2 = tech.mim["nom"].capacitance(smaller, smaller, sized.c2_units)
    assert pixel.settle_time(sized.c1, c2, gbw) > 1.4e-6


def test_committed_short_dump_is_sized(reference, tech):
    # the reference's C2 settles the dump in 2.05 us, where tau2 gives 2.0 us
    assert 2.0 < reference[2].figures["dump_settle_us"] < 2.1
    opamp, sized = sizing.size(cases.load_case("short_dump"), tech)
    assert sized.figures["dump_settle_us"] <= 2.0
    assert sized.c2 > reference[2].c2


def test_dead_time_too_short_for_any_c2_names_tau2(tmp_path, tech):
    # 0.5 us leaves 2 pi GBW tau2 below the 7 time constants, so no C2 settles
    case = variant(tmp_path, "short_dump", tau_us=["22.5", "0.5", "22.5", "4.5"])
    with pytest.raises(design.SizingError, match=r"^timing\.tau2_us: C1, C2 and Cc take "
                                                 r"[\d.]+ um2 of MiM, 2800 um2 are there"):
        sizing.size(case, tech)


def test_pinned_c2_that_misses_the_dump_names_the_override(tech):
    with pytest.raises(design.SizingError,
                       match=r"^override\.c2_pf, timing\.tau2_us: with C2 = 1\.1 pF the dump "
                             r"settles to 0\.1% in 1\.\d+ us, 1 us are there$"):
        sizing.size(cases.load_case("bright_6na_c2"), tech)


def test_bright_dead_time_case_grows_c2(tech):
    # 6 nA at 40 kHz with 1 us dead times: C2 grows until the dump settles
    opamp, sized = sizing.size(cases.load_case("bright_6na"), tech)
    assert sized.figures["c2_bound"] == "settle"
    assert sized.figures["dump_settle_us"] <= 1.0
    assert sized.figures["rejection_db_weak_switch"] >= pixel.REJECTION_DESIGN


# =============================================================================
# Refusals and their fields
# =============================================================================

def test_50_hz_case_is_refused_naming_the_frequency_and_m(tech):
    # 16.7 pA on vm at 125 C over 64 x 20 ms = 1.28 s needs about 21 pC below
    # the reset level, some 45 pF of C2
    with pytest.raises(design.SizingError) as refused:
        sizing.size(cases.load_case("slow_50hz"), tech)
    message = str(refused.value)
    assert message.startswith("timing.f_khz, timing.m: C1, C2 and Cc take ")
    assert "over the 1.28 s sweep" in message and "2800 um2 are there" in message
    assert "detector.cdet_pf" not in message
    assert not re.search(r"\d\.\d{6,}", message)


@pytest.mark.parametrize("larger, smaller", [("timing.m", "detector.cdet_pf"),
                                             ("detector.cdet_pf", "timing.m")])
def test_area_refusal_names_the_largest_share(larger, smaller):
    caps = pixel.Capacitors(1e-12, 20.0, 1, 0.9e-12, 10.0, 0.5, 0.5, 0.53, 0.5, 1e-6, 2e-6,
                            1e-12, 1e-14, "below", 3000.0, {larger: 1500.0, smaller: 1000.0})
    case = cases.load_case("reference")
    fields, text = pixel.area_refusal(caps, case)
    assert fields == larger
    assert "3000.0 um2 of MiM, 2800 um2 are there" in text and "1500 um2" in text


# The bounds below were found by halving the interval of each field on the
# reference case: Cdet at 0.509 pF (MiM for C1 and C2) and the background at
# 108 nA (C2 for the zigzag above the reset level)
@pytest.mark.parametrize("cdet, sized", [("0.505", True), ("0.515", False)])
def test_detector_just_inside_and_past_the_mim(tmp_path, tech, cdet, sized):
    case = variant(tmp_path, "large_detector", cdet_pf=cdet)
    if sized:
        assert sizing.size(case, tech)[1].figures["mim_area_um2"] <= pixel.MIM_AREA
    else:
        with pytest.raises(design.SizingError, match=r"^detector\.cdet_pf: "):
            sizing.size(case, tech)


@pytest.mark.parametrize("background, sized", [("107", True), ("109", False)])
def test_background_just_inside_and_past_the_zigzag(tmp_path, tech, background, sized):
    case = variant(tmp_path, "bright", background_na=background)
    if sized:
        assert sizing.size(case, tech)[1].figures["c2_bound"] == "above"
    else:
        with pytest.raises(design.SizingError,
                           match=r"^background\.current_na, timing\.tau1_us: "):
            sizing.size(case, tech)


def test_bias_zigzag_names_the_detector(tmp_path, tech):
    # 5.5 V across 0.05 Gohm is 110 nA into node in, beside a background of 1 nA
    case = variant(tmp_path, "biased", rd_gohm="0.05", bias_v="5.5", background_na="1")
    with pytest.raises(design.SizingError, match=r"^detector\.bias_v, detector\.rd_gohm: "):
        sizing.size(case, tech)


def test_c1_grown_for_rd_names_the_detector_resistance(tmp_path, tech):
    # design review, finding P5: C1 grown for the eta bench's drain through a
    # 20 Mohm Rd counts as Rd's share of the MiM, not Cdet's
    case = variant(tmp_path, "leaky", rd_gohm="0.02", bias_v="2")
    with pytest.raises(design.SizingError) as refused:
        sizing.size(case, tech)
    assert "detector.rd_gohm" in str(refused.value).split(":")[0]


def test_starved_op_amp_refusal_prints_rounded_figures(tmp_path, tech):
    case = variant(tmp_path, "starved", override=["ibias_ua", "0.01", "a starved op-amp"])
    with pytest.raises(design.SizingError) as refused:
        sizing.size(case, tech)
    message = str(refused.value)
    assert message.startswith("override.ibias_ua: no op-amp of the candidates meets 66 dB, "
                              "2.5 MHz, a residual offset of 0.245 mV")
    assert not re.search(r"\d\.\d{6,}", message)


def test_refused_case_writes_nothing(tmp_path, monkeypatch, tech, capsys):
    case = variant(tmp_path, "bright", background_na="120")
    monkeypatch.setattr(design, "ROOT", tmp_path)
    assert gmci(["size", str(case.source)]) == 2
    assert "background.current_na" in capsys.readouterr().err
    assert not (tmp_path / "build" / "bright").exists()


# =============================================================================
# Where the sizing goes (design review, findings 8 and M6)
# =============================================================================

def digest(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the committed reference sizing and cases under a new root."""
    (tmp_path / "design" / "reference").mkdir(parents=True)
    shutil.copy(design.committed_sizing("reference"), tmp_path / "design" / "reference")
    shutil.copytree(design.ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    monkeypatch.setattr(design, "ROOT", tmp_path)
    return tmp_path


def test_size_writes_under_build_and_leaves_design_alone(project, tech):
    before = digest(project / "design")
    case = cases.load_case("fast_bright")
    target, _, _ = sizing_file.write(case, tech)
    assert target == project / "build" / "fast_bright" / "sizing.toml"
    text = target.read_text()
    assert re.search(r'^source\s+= "tests/cases/fast_bright\.toml"$', text, re.M)
    assert str(project) not in text
    assert digest(project / "design") == before
    assert design.sizing_path("fast_bright") == target
    assert design.sizing_path("reference") == project / "design" / "reference" / "sizing.toml"


def test_size_prints_one_line_per_step(project, capsys):
    assert gmci(["size", "slow_dim"]) == 0
    lines = capsys.readouterr().out.splitlines()
    steps = [line.split(":")[0] for line in lines[:5]]
    assert steps == ["tables", "op-amp", "search", "swing", "written"]
    assert lines[4] == "written: build/slow_dim/sizing.toml"
    assert any(line.startswith("rejection_db_weak_switch ") for line in lines)


def test_copy_of_the_reference_is_refused(project, tech, capsys):
    # a copy of reference.toml with one field changed keeps the name reference
    text = (project / "tests" / "cases" / "reference.toml").read_text()
    copy = project / "mine.toml"
    copy.write_text(text.replace("current_na = 1\n", "current_na = 2\n"))
    before = digest(project / "design")
    assert gmci(["size", str(copy)]) == 2
    error = capsys.readouterr().err
    assert "case.name: design/reference/sizing.toml was written from " \
           "tests/cases/reference.toml, not from mine.toml" in error
    assert digest(project / "design") == before
    assert not (project / "build").exists()


def test_sizing_of_another_case_file_is_not_overwritten(project, tech):
    first = project / "one.toml"
    first.write_text((project / "tests" / "cases" / "slow_dim.toml").read_text())
    sizing_file.write(cases.load_case(first), tech)
    written = (project / "build" / "slow_dim" / "sizing.toml").read_text()
    second = project / "two.toml"
    second.write_text(first.read_text())
    with pytest.raises(design.SizingError, match=r"^case\.name: build/slow_dim/sizing\.toml "
                                                 r"was written from one\.toml"):
        sizing_file.write(cases.load_case(second), tech)
    assert (project / "build" / "slow_dim" / "sizing.toml").read_text() == written

    # the same file again rewrites it
    sizing_file.write(cases.load_case(first), tech)


@pytest.mark.parametrize("text", ["", "[case]\nname = \"slow_dim\"\n", "[case\n",
                                  "[case]\nsource = 3\n"])
def test_garbled_sizing_in_the_way_fails(project, tech, text):
    (project / "build" / "slow_dim").mkdir(parents=True)
    (project / "build" / "slow_dim" / "sizing.toml").write_text(text)
    with pytest.raises(design.SizingError, match=r"build/slow_dim/sizing\.toml"):
        sizing_file.write(cases.load_case("slow_dim"), tech)


def test_second_case_leaves_the_reference_unchanged(project, tech):
    netlist.write_netlists("reference")
    netlist.write_benches("reference", design.build_dir("reference") / "benches")
    before = digest(project / "build" / "reference"), digest(project / "design")

    sizing_file.write(cases.load_case("fast_bright"), tech)
    netlist.write_netlists("fast_bright")
    netlist.write_benches("fast_bright", design.build_dir("fast_bright") / "benches")
    after = digest(project / "build" / "reference"), digest(project / "design")

    assert before == after
    assert (project / "build" / "fast_bright" / "netlist" / "gmci_pixel.spice").is_file()


def test_committed_reference_is_what_the_tool_writes(tmp_path, monkeypatch, tech):
    committed = design.committed_sizing("reference").read_text()
    shutil.copytree(design.ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    monkeypatch.setattr(design, "ROOT", tmp_path)
    target, _, _ = sizing_file.write(cases.load_case("reference"), tech)
    assert target.read_text() == committed


# =============================================================================
# Passives against direct runs
# =============================================================================

def test_mim_fit_against_a_third_size(tech):
    mim = tech.mim["nom"]
    deck = "\n".join(["mim check", "V0 t 0 dc 0 ac 1",
                      "X0 t 0 sky130_fd_pr__cap_mim_m3_1 w=22.06 l=15 m=2",
                      ".control", "ac lin 1 1e3 1e3",
                      "let c = -imag(i(V0)) / (2 * pi * 1e3)", "echo \"c = $&c\"",
                      ".endc", ".end"])
    measured = spice.values(spice.run(spice.compose(deck, "tt")), "c")[0]
    assert mim.capacitance(22.06, 15, 2) == pytest.approx(measured, rel=2e-3)


def test_resistor_fit_against_a_third_length():
    resistor = passives.resistor("res_xhigh_po_0p35", "high", 125.0)
    deck = "\n".join(["resistor check", "I0 0 r 1u",
                      "X0 r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.3 m=1",
                      ".control", "op", "let r = v(r) / 1u", "echo \"r = $&r\"",
                      ".endc", ".end"])
    measured = spice.values(spice.run(spice.compose(deck, "tt", 1.8, 125.0, res="high",
                                                    cap="high")), "r")[0]
    assert resistor.resistance(23.3) == pytest.approx(measured, rel=2e-3)


def test_passives_refuse_bad_corners():
    with pytest.raises(design.SizingError):
        passives.mim("nokit")
    with pytest.raises(design.SizingError, match="nokit"):
        passives.resistor("nokit")
    with pytest.raises(spice.SpiceError):
        spice.library_section("tt", res="low", cap="nom")
    with pytest.raises(design.SizingError):
        passives.Mim(2e-15, 0.15).square_for(0.0)


def test_mim_square_is_the_least_on_the_grid():
    mim = passives.Mim(2e-15, 0.15)
    side = mim.square_for(1e-12)
    assert mim.capacitance(side, side) >= 1e-12
    assert mim.capacitance(side - 0.01, side - 0.01) < 1e-12
    assert side == pytest.approx(math.sqrt(1e-12 / 2e-15) - 0.15, abs=0.01)


# =============================================================================
# Predictions against the benches (schematic, tt)
# =============================================================================

def predicted():
    return design.load_sizing(design.sizing_path("reference"))["predicted"]


def test_predicted_supply_against_the_supply_bench(opamp_netlist, root):
    cells = netlist.write_netlists("reference")
    deck = (root / "benches" / "supply.sp").read_text()
    measured = spice.values(spice.run(spice.compose(deck, "tt", 1.8, 27.0, include=cells)),
                            "idd_ua")[0]
    assert measured == pytest.approx(predicted()["supply_ua_tt"], rel=0.10)


@pytest.mark.parametrize("corner, process, vdd, temp", [("tt", "tt", 1.8, 27.0),
                                                        ("ss_hot", "ss", 1.62, 125.0)])
def test_predicted_gain_against_the_loopgain_bench(opamp_netlist, root, corner, process, vdd,
                                                   temp):
    deck = (root / "benches" / "loopgain.sp").read_text()
    figures = spice.run(spice.compose(deck, process, vdd, temp, include=[opamp_netlist],
                                      res="low" if corner == "ss_hot" else "nom",
                                      cap="low" if corner == "ss_hot" else "nom"))
    measured = min(spice.values(figures, "dc_gain_db"))
    assert measured == pytest.approx(predicted()[f"gain_db_{corner}"], rel=0.10)
