# =============================================================================
# test_sizing.py  sizing of the pixel from a case
# =============================================================================

import dataclasses
import hashlib
import math
import re

import pytest

from gmci import cases, design, gmid, netlist, operating, passives, sizing, spice
from gmci.cli import main as gmci

CHARGE = 1.602176634e-19


@pytest.fixture(scope="session")
def tech():
    return sizing.technology()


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
    # eta of 0.87 at the low MiM corner: C1 >= 0.87 / 0.13 x (0.2 + 0.06) pF = 1.740 pF.
    # Low MiM: 1.78 fF/um2, sides grown by 0.055 um. Two units of 30 um at most:
    # side = sqrt(1.740 pF / 2 / 1.78 fF/um2) - 0.055 = 22.05 um, so 22.06 on the grid.
    # Nominal: 2 x 2.0 fF/um2 x (22.06 + 0.15)^2 = 1.973 pF.
    case, opamp, pixel = reference
    assert 0.87 / 0.13 * 0.26e-12 == pytest.approx(1.740e-12, rel=1e-3)
    assert (pixel.c1_units, pixel.c1_side) == (2, 22.06)
    assert pixel.c1 == pytest.approx(2 * 2.0e-15 * (22.06 + 0.15) ** 2, rel=2e-3)
    assert pixel.figures["eta_low_mim"] == pytest.approx(0.870, abs=1e-3)
    assert pixel.figures["eta_low_mim"] >= sizing.ETA_ROW


def test_c2_from_the_one_sided_well_by_hand(reference, tech):
    # Below the reset level (vref - 0.15 V) C2 holds, at the low MiM corner:
    #   the well             1e6 x 1.602e-19 C          = 160.2 fC
    #   the leakage on vm    I_leak x 64 x 50 us
    #   the chopper          32 pairs x 0.125 fC         =   4.0 fC
    #   S2 and S3 turning off  64 x 0.06 fC x 1.0 / 0.5  =   7.68 fC at 1.0 um
    # and, in proportion to C1 / C2, the pumped offsets
    #   64 x (residual + 0.04 mV) + 3.5 x sigma of the reversing offset.
    case, opamp, pixel = reference
    figures = pixel.figures
    injection = 64 * 0.06e-15 * pixel.switch_width / 0.5
    assert pixel.switch_width == 1.0 and injection == pytest.approx(7.68e-15)
    charge = (1e6 * CHARGE + figures["leakage_pa_hot"] * 1e-12 * 64 * 50e-6 + 32 * 0.125e-15
              + injection)
    pumped = 64 * (figures["residual_mv_3p5sigma"] + 0.04) * 1e-3 \
        + 3.5 * figures["reversing_sigma_mv"] * 1e-3
    room = figures["vref_v"] - 0.15
    low = tech.mim["low"].capacitance(pixel.c2_side, pixel.c2_side, pixel.c2_units)
    need = charge / low + pixel.c1 / pixel.c2 * pumped
    assert need <= room
    assert need == pytest.approx(figures["need_below_v"], rel=1e-6)

    # one grid step less would not hold it
    smaller = round(pixel.c2_side - sizing.GRID, 6)
    low_smaller = tech.mim["low"].capacitance(smaller, smaller, pixel.c2_units)
    nominal_smaller = tech.mim["nom"].capacitance(smaller, smaller, pixel.c2_units)
    assert charge / low_smaller + pixel.c1 / nominal_smaller * pumped > room

    # the storage well is C2 times the one-sided swing, which reaches the sink's
    # Vdsat (0.075 V at tt, so about 0.605 V below a reset level of 0.68 V)
    assert figures["room_below_v"] == pytest.approx(room, abs=1e-12)
    assert figures["swing_v"] == pytest.approx(0.605, abs=0.01)
    assert figures["well_e"] == pytest.approx(pixel.c2 * figures["swing_v"] / CHARGE, rel=1e-9)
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
    case, opamp, pixel = reference
    devices = sizing.opamp_devices(opamp, tech)
    gains = {corner: hand_gain(devices, corner, settings, opamp.ibias, pixel.vref)
             for corner, settings in tech.corners.items()}
    db = {corner: 20 * math.log10(gain) for corner, (_, gain) in gains.items()}
    least = min(db, key=db.get)
    assert least == "ss_hot"
    assert 20 * math.log10(gains[least][0]) == pytest.approx(39.7, abs=0.5)
    assert pixel.figures["gain_db_least"] == pytest.approx(db[least], abs=1.0)
    for corner in tech.corners:
        assert pixel.figures[f"gain_db_{corner}"] == pytest.approx(db[corner], abs=1.0)
        assert opamp.first_gain_db[corner] == pytest.approx(
            20 * math.log10(gains[corner][0]), abs=1.0)


def test_vref_keeps_the_tail_and_the_switches(reference, tech):
    case, opamp, pixel = reference
    vref = pixel.figures["vref_v"]
    assert vref >= opamp.vref_needed - 1e-9
    worst = max(sizing._switch_resistance(tech, corner, pixel.switch_width, vref)
                for corner in tech.corners)
    assert sizing.SETTLE_TAUS * 2 * worst * pixel.c1 <= case.tau4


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
    table = sizing._switch_resistance(tech, "ss_cold", 1.0, 0.70)
    assert table == pytest.approx(direct, rel=0.01)
    # the narrow device is far weaker than the 2 um tables scaled to its width
    assert 15e3 < table < 40e3


@pytest.mark.parametrize("width, vref", [(0.6, 0.70), (1.0, 0.95), (1.0, 0.35)])
def test_switch_outside_its_table_fails(tech, width, vref):
    with pytest.raises(ValueError, match="width|vref"):
        sizing._switch_resistance(tech, "tt", width, vref)


def test_weak_switch_is_weaker_and_narrows_with_width(tech):
    settings = tech.corners["ss_cold"]
    weak = [operating.weak_switch_resistance(settings, width, 0.70)
            for width in operating.SWITCH_WIDTHS]
    typical = [sizing._switch_resistance(tech, "ss_cold", width, 0.70)
               for width in operating.SWITCH_WIDTHS]
    assert all(w > t for w, t in zip(weak, typical))
    spread = [w / t for w, t in zip(weak, typical)]
    assert spread[0] > spread[-1]


def test_reference_rejection_at_every_corner(reference):
    case, opamp, pixel = reference
    figures = pixel.figures
    corners = [key for key in figures if key.startswith("rejection_db_")
               and key != "rejection_db_weak_switch"]
    assert len(corners) == 5
    assert figures["rejection_db"] == min(figures[key] for key in corners)
    assert figures["rejection_db"] >= sizing.REJECTION_DESIGN
    assert figures["rejection_db_weak_switch"] >= sizing.REJECTION_DESIGN
    assert figures["weak_switch_corner"] == "ss_cold"


def fake_rejections(values, weak=80.0):
    """A stand-in for the per-phase model: rejections by corner from a width."""
    def rejections(case, tech, timing, c1_sizes, caps, width, vref, responses, cp):
        nominal = {corner: stand_in(values(width).get(corner, 80.0)) for corner in tech.corners}
        spread = {corner: stand_in(weak) for corner in tech.corners}
        return nominal, spread
    return rejections


def stand_in(db):
    rejection = sizing.theory.Rejection(db, 1.0, 1.0, 1.0, 1.0, False)
    return sizing.cycles.Result(rejection, sizing.cycles.Drops(0.0, 0.0, 0.0, 0.0), 0.0)


@pytest.mark.parametrize("worst, other", [("ss_cold", "tt"), ("tt", "ss_cold")])
def test_switches_grow_until_the_least_corner_reaches_50_db(monkeypatch, tech, worst, other):
    # 49.99 dB at the worst corner below 1.5 um, 50.01 dB from there on
    def values(width):
        return {worst: 50.01 if width >= 1.5 else 49.99, other: 70.0}
    monkeypatch.setattr(sizing, "_rejections", fake_rejections(values))
    opamp, pixel = sizing.size(cases.load_case("reference"), tech)
    assert pixel.switch_width == 1.5
    assert pixel.figures["rejection_corner"] == worst
    assert pixel.figures["rejection_db"] == 50.01


@pytest.mark.parametrize("weak, width", [(50.01, 0.5), (49.99, None)])
def test_weak_switch_just_inside_and_past_50_db(monkeypatch, tech, weak, width):
    monkeypatch.setattr(sizing, "_rejections", fake_rejections(lambda width: {}, weak))
    case = cases.load_case("reference")
    if width is None:
        with pytest.raises(design.SizingError, match=r"^timing\.tau2_us: .* 49\.99 dB with a "
                                                     r"weak switch .* 4\.0 um wide"):
            sizing.size(case, tech)
    else:
        assert sizing.size(case, tech)[1].switch_width == width


def test_bright_dead_time_case_is_refused_naming_tau2(tech):
    # 6 nA at 40 kHz with 1 us dead times: the dump has 0.8 us after the gap
    with pytest.raises(design.SizingError) as refused:
        sizing.size(cases.load_case("bright_6na"), tech)
    message = str(refused.value)
    assert message.startswith("timing.tau2_us: ")
    assert "4.0 um wide" in message and "uA of op-amp bias" in message
    # a linear dump leaves the background out of the refusal
    assert "background" not in message
    print(message)


def test_slewing_dump_names_the_background_too(monkeypatch, tech):
    monkeypatch.setattr(sizing, "_dump_slews", lambda *args: True)
    with pytest.raises(design.SizingError, match=r"^timing\.tau2_us, background\.current_na: "):
        sizing.size(cases.load_case("bright_6na"), tech)


def test_dump_slews_just_past_the_slew_rate(reference, tech):
    # The dump's first rate is the step I tau1 / C2 times 2 pi GBW C2 / (C1 + C2),
    # and the op-amp slews at the least of its tail into Cc and its sink into
    # the 0.5 pF load and C2, with the PTAT current of each corner.
    case, opamp, pixel = reference
    responses = {corner: (1e4, 2e6) for corner in tech.corners}
    currents = [opamp.ibias * tech.ptat_factor(corner) for corner in tech.corners]
    slew = min(min(current / opamp.cc, current * opamp.sink_units / (0.5e-12 + pixel.c2))
               for current in currents)
    threshold = slew * (pixel.c1 + pixel.c2) / (case.tau1 * 2 * math.pi * 2e6)
    assert 5e-9 < threshold < 50e-9
    for factor, slews in ((1.01, True), (0.99, False)):
        bright = dataclasses.replace(case, background=threshold * factor)
        assert sizing._dump_slews(bright, opamp, tech, pixel.c1, pixel.c2, responses) is slews


# =============================================================================
# Refusals
# =============================================================================

def test_large_detector_is_refused_naming_cdet(tmp_path, tech):
    # C1 of 0.87 / 0.13 x 0.66 pF, with C2 and Cc, passes 2,800 um2 of MiM
    case = variant(tmp_path, "large_detector", cdet_pf="0.6")
    with pytest.raises(design.SizingError, match=r"detector\.cdet_pf"):
        sizing.size(case, tech)


def test_detector_just_inside_is_sized(tmp_path, tech):
    case = variant(tmp_path, "wide_detector", cdet_pf="0.5")
    opamp, pixel = sizing.size(case, tech)
    assert pixel.figures["mim_area_um2"] <= sizing.MIM_AREA


def test_bright_case_is_refused_naming_background_or_tau1(tmp_path, tech):
    # zigzag 0.87 x 30 nA x 22.5 us / 0.59 pF is about 1 V, more than the room above
    case = variant(tmp_path, "bright", background_na="30")
    with pytest.raises(design.SizingError, match=r"background\.current_na, timing\.tau1_us"):
        sizing.size(case, tech)


def test_short_dump_is_refused_naming_tau2(tmp_path, tech):
    # At 1.3 us, 4 um switches reach 52.3 dB at ss_cold and 51.9 dB with a weak
    # switch, and C2 grown to 0.724 pF for their leakage settles the dump to
    # 0.1% in 1.27 us. At 1.2 us even 4 um switches leave 48.8 dB.
    case = variant(tmp_path, "short_dump", tau_us=["22.5", "1.2", "22.5", "3.8"])
    with pytest.raises(design.SizingError, match=r"^timing\.tau2_us: the rejection reaches "
                                                 r"48\.8\d dB at ss_cold .* 4\.0 um wide"):
        sizing.size(case, tech)
    case = variant(tmp_path, "short_dump", tau_us=["22.5", "1.3", "22.5", "3.7"])
    opamp, pixel = sizing.size(case, tech)
    assert pixel.switch_width == 4.0
    assert pixel.figures["dump_settle_us"] <= 1.3
    assert pixel.figures["rejection_db"] >= sizing.REJECTION_DESIGN


def test_dump_settling_just_past_tau2(monkeypatch, tmp_path, tech):
    # With the per-phase model held at 80 dB the narrowest switches stay, C2 is
    # 0.594 pF, and the dump settles to 0.1% in 1.47 us at the table's GBW:
    # 1.4 us is refused and 1.5 us is sized.
    monkeypatch.setattr(sizing, "_rejections", fake_rejections(lambda width: {}))
    case = variant(tmp_path, "settle", tau_us=["22.5", "1.4", "22.5", "3.6"])
    with pytest.raises(design.SizingError,
                       match=r"^timing\.tau2_us: the dump settles to 0\.1% in 1\.47 us$"):
        sizing.size(case, tech)
    case = variant(tmp_path, "settle", tau_us=["22.5", "1.5", "22.5", "3.5"])
    opamp, pixel = sizing.size(case, tech)
    assert pixel.switch_width == 0.5
    assert 1.4 < pixel.figures["dump_settle_us"] <= 1.5


def test_refused_case_writes_nothing(tmp_path, monkeypatch, tech, capsys):
    monkeypatch.setattr(design, "ROOT", tmp_path)
    case = variant(tmp_path, "bright", background_na="30")
    assert gmci(["size", str(case.source)]) == 2
    assert "background.current_na" in capsys.readouterr().err
    assert not (tmp_path / "design").exists()


# =============================================================================
# Products kept per case (design review, finding 8)
# =============================================================================

def digest(folder):
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def test_second_case_leaves_the_reference_unchanged(tmp_path, monkeypatch, tech):
    reference = cases.load_case("reference")
    fast = cases.load_case("fast_bright")
    monkeypatch.setattr(design, "ROOT", tmp_path)
    sizing.write(reference, "tests/cases/reference.toml", tech)
    netlist.write_netlists("reference")
    netlist.write_benches("reference", design.build_dir("reference") / "benches")
    before = digest(tmp_path / "build" / "reference"), digest(tmp_path / "design" / "reference")

    sizing.write(fast, "tests/cases/fast_bright.toml", tech)
    netlist.write_netlists("fast_bright")
    netlist.write_benches("fast_bright", design.build_dir("fast_bright") / "benches")
    after = digest(tmp_path / "build" / "reference"), digest(tmp_path / "design" / "reference")

    assert before == after
    assert (tmp_path / "build" / "fast_bright" / "netlist" / "gmci_pixel.spice").is_file()
    assert "tau1_us       = 10.5" in (tmp_path / "design" / "fast_bright" /
                                     "sizing.toml").read_text()


def test_committed_reference_is_what_the_tool_writes(tmp_path, monkeypatch, tech):
    case = cases.load_case("reference")
    monkeypatch.setattr(design, "ROOT", tmp_path)
    sizing.write(case, "tests/cases/reference.toml", tech)
    written = (tmp_path / "design" / "reference" / "sizing.toml").read_text()
    assert written == (sizing.ROOT / "design" / "reference" / "sizing.toml").read_text()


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
