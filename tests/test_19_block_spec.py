"""The blocks' timing spec (block/spec.toml, block/spec.py) without running the flow: the
spec's RC factors against the kit's own parasitic corners, the SDC written from the spec read back
by the checker's own reader, and each kind of difference (a period, a derate, an uncertainty, an
IO delay, a limit, a corner's RC pair, a corner's Liberty) caught at the digit the SDC carries.
The routed block's own SDC, STA scripts and SPEFs are checked against the spec in test_13."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))
import spec as S  # noqa: E402

from ogris import tech  # noqa: E402
from ogris.verify import libparse  # noqa: E402

SPEC = S.load()
MODELS = tech.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
RTL = {"ogris_demo": ROOT / "block" / "design" / "ogris_demo.v", "ogris_hybrid": ROOT / "block" / "hybrid" / "ogris_hybrid.v"}
STEP = 1e-4          # the last digit an SDC value carries: 4 decimals, as write_sdc prints (spec.DIGITS)


def _lib_param(path, section, name):
    """A .param of one .LIB section of a kit model file."""
    text = path.read_text()
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL", text, re.M | re.S).group(1)
    return float(re.search(rf"^\s*\.param {name}\s*=\s*(\S+)", body, re.M).group(1))


def test_rc_factors_are_the_kits_parasitic_corners():
    """C: cap_cpara of the kit's cap corner; R: res_rpara (1.0 at every corner) times the kit's
    Rparasitic TC1 over the temperature step from the typ set's 25 C; temperature: the Liberty
    corner's."""
    tc1 = float(re.search(r"^\.subckt Rparasitic 1 2\n\.param .*?TC1=(\S+)", (MODELS / "resistors_mod.lib").read_text(),
                          re.M).group(1))
    assert SPEC["rc"]["r_tc1_per_k"] == tc1
    for name, rc in S.rc_sets(SPEC).items():
        assert rc["c_factor"] == _lib_param(MODELS / "cornerCAP.lib", rc["cap_corner"], "cap_cpara"), name
        rpara = _lib_param(MODELS / "cornerRES.lib", rc["cap_corner"].replace("cap_", "res_"), "res_rpara")
        assert rc["r_factor"] == pytest.approx(rpara * (1 + tc1 * (rc["temp_c"] - SPEC["rc"]["r_t0_c"])), abs=1e-12), name
    for c, v in SPEC["corner"].items():
        t = re.search(r"_(m?)(\d+)C$", v["liberty"])
        assert S.rc_of(SPEC, c)[1]["temp_c"] == (-1 if t.group(1) else 1) * float(t.group(2)), c
        lib = libparse.parse((ROOT / "lib" / "liberty" / f"ogris_{v['liberty']}.lib").read_text())
        assert lib.num("nom_temperature") == S.rc_of(SPEC, c)[1]["temp_c"], c


def _libraries():
    """(name, parsed Liberty) of every library the blocks are timed with: OGRIS's and the kit's."""
    kit = tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for v in SPEC["corner"].values():
        for path in (ROOT / "lib" / "liberty" / f"ogris_{v['liberty']}.lib", kit / f"sg13g2_stdcell_{v['liberty']}.lib"):
            yield path.name, libparse.parse(path.read_text())


def _largest_slew(lib):
    """The smallest, over the library's delay tables, of the largest input slew indexed: above it a
    delay is extrapolated in some cell."""
    tops = [max(libparse.table(t)[0]) for cell in lib.all("cell") for pin in cell.all("pin")
            for tim in pin.all("timing") for t in tim.groups if t.kind in ("cell_rise", "cell_fall")]
    assert tops
    return min(tops)


@pytest.mark.parametrize("top", list(RTL))
def test_limits_are_the_sources_the_spec_names(top):
    """max_capacitance is the kit library's default_max_capacitance (every corner); max_transition is
    10 % of the shortest period and no more than the largest input slew any delay table of the
    libraries the block is timed with holds (OGRIS 1.28 ns)."""
    b = SPEC["block"][top]
    libs = list(_libraries())
    kit_caps = {lib.num("default_max_capacitance") for name, lib in libs if name.startswith("sg13g2_")}
    assert kit_caps == {b["max_capacitance_pf"]}
    assert b["max_transition_ns"] == pytest.approx(0.1 * min(c["period_ns"] for c in b["clock"]))
    assert b["max_transition_ns"] <= min(_largest_slew(lib) for _, lib in libs)


def test_corner_pairs_and_checks_are_explicit():
    """The three 1.2 V kit corners, each with its RC set; setup and hold signed off at each (at
    least setup at typ and slow, hold at typ and fast, where each is worst: none of those may be
    missing); worst C with slow, best with fast."""
    pairs = {c: (v["liberty"], v["rc"]) for c, v in SPEC["corner"].items()}
    assert pairs == {"typ": ("typ_1p20V_25C", "typ"), "slow": ("slow_1p08V_125C", "wcs_125C"),
                     "fast": ("fast_1p32V_m40C", "bcs_m40C")}
    for c, k in (("typ", "setup"), ("slow", "setup"), ("typ", "hold"), ("fast", "hold")):
        assert k in SPEC["corner"][c]["checks"], (c, k)
    rc = S.rc_sets(SPEC)
    assert rc["typ"]["source"] == "flow" and rc["wcs_125C"]["c_factor"] > 1 > rc["bcs_m40C"]["c_factor"]


@pytest.mark.parametrize("top", list(RTL))
def test_sdc_written_from_the_spec_reads_back_as_the_spec(top):
    ports = S.verilog_ports(RTL[top].read_text(), top)
    text = S.write_sdc(SPEC, top)
    assert S.sdc_problems(text, SPEC, top, ports) == []
    s = S.read_sdc(text, ports)
    b = SPEC["block"][top]
    assert {n: v[1] for n, v in s["clocks"].items()} == {c["name"]: c["period_ns"] for c in b["clock"]}
    assert s["derate"] == {("cell", "early"): b["cell_derate_early"], ("cell", "late"): b["cell_derate_late"],
                           ("net", "early"): b["net_derate_early"], ("net", "late"): b["net_derate_late"]}
    assert set(s["transition"]) == {p for p, d in ports.items() if d == "input"}
    assert set(s["load"]) == {p for p, d in ports.items() if d == "output"}
    assert {k[0] for k in s["io"]} == {p for p in ports if p not in {c["port"] for c in b["clock"]}}


def test_the_demonstrators_chains_are_timed_by_the_real_clock():
    """No virtual clock: a[*] and y[*] belong to clk (10 ns), as the latch chain's phases."""
    ports = S.verilog_ports(RTL["ogris_demo"].read_text(), "ogris_demo")
    s = S.read_sdc(S.write_sdc(SPEC, "ogris_demo"), ports)
    assert set(s["clocks"]) == {"clk", "phi2"} and all(v[0] == n for n, v in s["clocks"].items())
    assert all(s["io"][(f"{d}[{i}]", k)][0] == "clk" for d, k in (("a", "input"), ("y", "output")) for i in range(3))


def _changes(top):
    """(id, old text, new text) of the written SDC: each kind of value one SDC digit off either way."""
    b = SPEC["block"][top]
    c0 = b["clock"][0]
    out = []
    for sign in (+1, -1):
        d = sign * STEP
        g = lambda v: S._g(v)            # noqa: E731  the writer's number format
        out += [
            (f"period{sign:+}", f"-period {g(c0['period_ns'])} ", f"-period {c0['period_ns'] + d:.4f} "),
            (f"waveform{sign:+}", f"{{{g(c0['waveform_ns'][0])} {g(c0['waveform_ns'][1])}}}",
             f"{{{g(c0['waveform_ns'][0])} {c0['waveform_ns'][1] + d:.4f}}}"),
            (f"setup-uncertainty{sign:+}", f"-setup {g(b['setup_uncertainty_ns'])} ", f"-setup {b['setup_uncertainty_ns'] + d:.4f} "),
            (f"hold-uncertainty{sign:+}", f"-hold {g(b['hold_uncertainty_ns'])} ", f"-hold {b['hold_uncertainty_ns'] + d:.4f} "),
            (f"derate-cell-late{sign:+}", f"-late -cell_delay {g(b['cell_derate_late'])}", f"-late -cell_delay {b['cell_derate_late'] + d:.4f}"),
            (f"derate-net-early{sign:+}", f"-early -net_delay {g(b['net_derate_early'])}", f"-early -net_delay {b['net_derate_early'] + d:.4f}"),
            (f"input-delay{sign:+}", f"set_input_delay {g(b['input'][0]['delay_ns'])} ", f"set_input_delay {b['input'][0]['delay_ns'] + d:.4f} "),
            (f"output-delay{sign:+}", f"set_output_delay {g(b['output'][0]['delay_ns'])} ", f"set_output_delay {b['output'][0]['delay_ns'] + d:.4f} "),
            (f"transition{sign:+}", f"set_input_transition {g(b['input_transition_ns'])} ", f"set_input_transition {b['input_transition_ns'] + d:.4f} "),
            (f"load{sign:+}", f"set_load {g(b['output_load_pf'])} ", f"set_load {b['output_load_pf'] + d:.4f} "),
            (f"max-transition{sign:+}", f"set_max_transition {g(b['max_transition_ns'])} ", f"set_max_transition {b['max_transition_ns'] + d:.4f} "),
            (f"max-capacitance{sign:+}", f"set_max_capacitance {g(b['max_capacitance_pf'])} ", f"set_max_capacitance {b['max_capacitance_pf'] + d:.4f} "),
            (f"max-fanout{sign:+}", f"set_max_fanout {b['max_fanout']:g} ", f"set_max_fanout {b['max_fanout'] + sign:g} "),
        ]
    out += [("io-clock", f"-clock {b['output'][0]['clock']} ", "-clock nokit_clock "),
            ("clock-port", f"[get_ports {c0['port']}]", "[get_ports nokit_port]"),
            ("no-derate", "set_timing_derate -early -cell_delay", "# set_timing_derate -early -cell_delay"),
            ("no-max-fanout", "set_max_fanout", "# set_max_fanout"),
            ("extra-command", "set_load", "set_clock_latency 0.2 [all_clocks]\nset_load")]
    return out


CHANGES = [(top, *c) for top in RTL for c in _changes(top)]


@pytest.mark.parametrize("top,cid,old,new", CHANGES, ids=[f"{c[0]}-{c[1]}" for c in CHANGES])
def test_each_sdc_value_one_digit_off_is_caught(top, cid, old, new):
    ports = S.verilog_ports(RTL[top].read_text(), top)
    text = S.write_sdc(SPEC, top)
    assert text.count(old) >= 1, (old, text)
    bad = text.replace(old, new, 1)
    assert bad != text
    assert S.sdc_problems(bad, SPEC, top, ports), (cid, bad)


# OpenSTA's write_sdc form (6_final.sdc of the hybrid block, written by the flow when the spec
# still set max_capacitance 0.15 pF for every net; tests/fixtures/block_spec)
WRITTEN = ROOT / "tests" / "fixtures" / "block_spec" / "ogris_hybrid_6_final.sdc"
WRITTEN_CHANGES = [
    ("period", "-name phi2 -period 10.0000", "-name phi2 -period 10.0001", "clock phi2: port phi2 period 10.0001"),
    ("one-clock-uncertainty", "set_clock_uncertainty -hold 0.0500 phi2", "set_clock_uncertainty -hold 0.0499 phi2",
     "hold uncertainty of phi2: 0.0499 ns, spec 0.05 ns"),
    # one derate for cells and nets (write_sdc merges equal ones): both differ
    ("derate", "set_timing_derate -late 1.0500", "set_timing_derate -late 1.0501", "late cell derate 1.0501, spec 1.05"),
    ("one-port-delay", "1.0000 -clock [get_clocks {phi2}] -add_delay [get_ports {y[5]}]",
     "0.9999 -clock [get_clocks {phi2}] -add_delay [get_ports {y[5]}]", "output delay of y[5]: 0.9999 ns on phi2"),
    ("one-port-clock", "-clock [get_clocks {phi2}] -add_delay [get_ports {a[3]}]",
     "-clock [get_clocks {clk}] -add_delay [get_ports {a[3]}]", "input delay of a[3]: 1.0 ns on clk, spec 1 ns on phi2"),
    ("one-port-load", "set_load -pin_load 0.0100 [get_ports {q}]", "set_load -pin_load 0.0101 [get_ports {q}]",
     "load of q: 0.0101, spec 0.01"),
    ("fanout", "set_max_fanout 16.0000", "set_max_fanout 15.0000", "max fanout 15.0, spec 16"),
]


def _spec_of_the_fixture():
    import copy
    spec = copy.deepcopy(SPEC)
    spec["block"]["ogris_hybrid"]["max_capacitance_pf"] = 0.15
    return spec


def test_sdc_in_opensta_write_sdc_form_reads_as_the_spec():
    """Per-port objects, bare clock names after an uncertainty, one derate for cells and nets,
    -add_delay, -pin_load, 4 decimals: the fixture agrees with the spec of its time, and differs
    from today's in the one value changed since (max capacitance)."""
    ports = S.verilog_ports(RTL["ogris_hybrid"].read_text(), "ogris_hybrid")
    text = WRITTEN.read_text()
    assert S.sdc_problems(text, _spec_of_the_fixture(), "ogris_hybrid", ports) == []
    assert S.sdc_problems(text, SPEC, "ogris_hybrid", ports) == [
        f"max capacitance 0.15, spec {SPEC['block']['ogris_hybrid']['max_capacitance_pf']:g}"]


@pytest.mark.parametrize("cid,old,new,word", WRITTEN_CHANGES, ids=[c[0] for c in WRITTEN_CHANGES])
def test_one_value_changed_in_the_written_sdc_is_caught(cid, old, new, word):
    ports = S.verilog_ports(RTL["ogris_hybrid"].read_text(), "ogris_hybrid")
    text = WRITTEN.read_text()
    assert text.count(old) == 1, old
    p = S.sdc_problems(text.replace(old, new), _spec_of_the_fixture(), "ogris_hybrid", ports)
    assert len(p) == (2 if cid == "derate" else 1) and p[0].startswith(word), p


@pytest.mark.parametrize("cmd", ["create_clock", "set_clock_uncertainty", "set_timing_derate", "set_input_delay",
                                 "set_output_delay", "set_input_transition", "set_load", "set_max_transition",
                                 "set_max_capacitance", "set_max_fanout"])
def test_an_sdc_without_one_of_its_commands_fails(cmd):
    """Removed input: every line of one command taken out of the written SDC (and the SDC emptied):
    a problem naming what is missing, never a pass."""
    ports = S.verilog_ports(RTL["ogris_demo"].read_text(), "ogris_demo")
    text = S.write_sdc(SPEC, "ogris_demo")
    cut = "\n".join(ln for ln in text.splitlines() if not ln.startswith(cmd + " "))
    assert cut != text
    assert S.sdc_problems(cut, SPEC, "ogris_demo", ports), cmd
    assert len(S.sdc_problems("", SPEC, "ogris_demo", ports)) >= len(ports)


@pytest.mark.parametrize("old,new,word", [
    ("-period 10.0000", "-period ten", "not a number ('ten')"),
    ("set_load -pin_load 0.0100 [get_ports {q}]", "set_load -pin_load 0.01O0 [get_ports {q}]", "not a number (['0.01O0']) in 'set_load"),
    ("set_max_fanout 16.0000", "set_max_fanout sixteen", "not a number (['sixteen']) in 'set_max_fanout"),
    ("set_clock_uncertainty -hold 0.0500 phi2", "set_clock_uncertainty -hold phi2", "not a number"),
    ("create_clock -name phi2 -period", "create_clock -period", "create_clock without -name"),
    ("[get_ports {q}]", "[get_ports {q}", "unbalanced"),
])
def test_a_garbled_sdc_is_refused_naming_its_line(old, new, word):
    """Garbled input: a value that is not a number, a value left out, a clock without its name, a
    bracket left open (a file cut short): SpecError naming the command's text (a KeyError for the
    nameless clock before)."""
    ports = S.verilog_ports(RTL["ogris_hybrid"].read_text(), "ogris_hybrid")
    text = WRITTEN.read_text()
    assert old in text
    with pytest.raises(S.SpecError, match=re.escape(word)):
        S.sdc_problems(text.replace(old, new, 1), _spec_of_the_fixture(), "ogris_hybrid", ports)


# ---------------------------------------------------------------- RC pairs and STA scripts

def _spef(c=1.0, r=1.0, nets=2):
    body = "".join(f"""*D_NET *{i} {0.5 * c * (i + 1):.6f}
*CONN
*I *{i}:1 O
*CAP
1 *{i}:1 {0.5 * c * (i + 1):.6f}
*RES
1 *{i}:1 *{i}:2 {10.0 * r * (i + 1):.6f}
2 *{i}:2 *{i}:3 {5.0 * r:.6f}
*END

""" for i in range(nets))
    return f'*SPEF "IEEE 1481-1998"\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n{body}'


@pytest.mark.parametrize("corner", list(SPEC["corner"]))
def test_rc_ratio_at_and_past_its_tolerance(corner):
    """A corner SPEF whose R and C are its factors times typ passes; each off its factor by 0.0999 %
    passes and by 0.1001 % fails (0.999 x and 1.001 x the stated RC_TOL of 0.1 %), on either side;
    the typ SPEF timed at slow or fast (the pair swapped) fails; SPEFs of different extent are
    refused."""
    rc = S.rc_of(SPEC, corner)[1]
    typ = _spef()
    assert S.rc_problems(SPEC, corner, S.rc_ratio(typ, _spef(rc["c_factor"], rc["r_factor"]))) == []
    for which in ("R", "C"):
        for sign in (+1, -1):
            for k, ok in ((0.000999, True), (0.001001, False)):
                f = 1 + sign * k
                cf, rf = (rc["c_factor"] * f, rc["r_factor"]) if which == "C" else (rc["c_factor"], rc["r_factor"] * f)
                p = S.rc_problems(SPEC, corner, S.rc_ratio(typ, _spef(cf, rf)))
                assert (p == []) == ok and all(f"SPEF {which} is" in q for q in p), (which, sign, k, p)
    if rc["c_factor"] != 1.0:
        p = S.rc_problems(SPEC, corner, S.rc_ratio(typ, typ))
        assert len(p) == 2 and f"{corner}: SPEF R is 1.00000 x typ" in p[0], p
    with pytest.raises(S.SpecError):
        S.rc_ratio(typ, _spef(nets=3))


@pytest.mark.parametrize("which", ["typ", "corner"])
def test_a_spef_without_its_units_or_nets_is_refused(which):
    """Removed input: a SPEF without *C_UNIT or *R_UNIT, without its nets, or empty: SpecError,
    never a ratio."""
    good = _spef()
    for bad in (good.replace("*C_UNIT 1 FF\n", ""), good.replace("*R_UNIT 1 OHM\n", ""), good.split("*D_NET")[0], ""):
        with pytest.raises(S.SpecError, match="SPEF"):
            S.rc_ratio(*((bad, good) if which == "typ" else (good, bad)))


@pytest.mark.parametrize("old,new,word", [
    ("*D_NET *0 0.500000", "*D_NET *0 0.5OOOOO", "SPEF line 7"), ("*D_NET *1 1.000000", "*D_NET *1", "SPEF line 17"),
    ("1 *0:1 *0:2 10.000000", "1 *0:1 *0:2", "SPEF line 13"), ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "SPEF unit '*C_UNIT 1 XF'"),
    ("*R_UNIT 1 OHM", "*R_UNIT one OHM", "not a number ('one')")])
def test_a_garbled_spef_is_refused_naming_its_line(old, new, word):
    """Garbled input: a total, a resistance or a unit that is not a number (or not a unit), a
    value left out: SpecError naming the line (a float() ValueError or KeyError before)."""
    good = _spef()
    assert good.count(old) == 1, old
    with pytest.raises(S.SpecError, match=re.escape(word)):
        S.rc_ratio(good, good.replace(old, new))


def test_sta_script_reading_another_corners_liberty_or_rc_is_caught(tmp_path):
    """script_problems: the slow script reading the typ SPEF (an RC pair changed), the typ Liberty,
    or another SDC each gives one problem; the right script none."""
    libs = [tmp_path / "ogris_slow_1p08V_125C.lib"]
    spef, sdc = tmp_path / "wcs_125C.spef", tmp_path / "ogris_demo.sdc"
    good = f"read_liberty {libs[0]}\nread_verilog x.v\nlink_design ogris_demo\nread_sdc {sdc}\nread_spef {spef}\n"
    assert S.script_problems(good, SPEC, "slow", libs, spef, sdc) == []
    for old, new, word in ((str(spef), str(tmp_path / "6_final.spef"), "SPEF"),
                           ("ogris_slow_1p08V_125C", "ogris_typ_1p20V_25C", "Liberty"),
                           (str(sdc), str(tmp_path / "6_final.sdc"), "SDC")):
        p = S.script_problems(good.replace(old, new), SPEC, "slow", libs, spef, sdc)
        assert len(p) == 1 and word in p[0], p


# ---------------------------------------------------------------- the spec file itself

def _bad_spec(tmp_path, old, new):
    text = S.SPEC.read_text()
    assert old in text, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old,new,word", [
    ('rc = "wcs_125C"', 'rc = "nokit_rc"', "corner.slow.rc"),
    ('liberty = "slow_1p08V_125C"', 'liberty = "nokit"', "corner.slow.liberty"),
    ('rc = "bcs_m40C"\nchecks = ["setup", "hold"]', 'rc = "bcs_m40C"\nchecks = ["nokit"]', "corner.fast.checks"),
    ("max_fanout = 16\n", "max_fanout = -16\n", "block.ogris_demo.max_fanout"),
    ("clock_skew_max_ns = 0.10         # per clock", "# (no skew limit)", "block.ogris_demo"),
    ("waveform_ns = [0.0, 4.0]", "waveform_ns = [4.0, 0.0]", "waveform_ns"),
    ('clock = "phi2"\ndelay_ns = 1.0\n\n[[block.ogris_demo.output]]', 'clock = "nokit"\ndelay_ns = 1.0\n\n[[block.ogris_demo.output]]', "clock"),
    ("c_factor = 1.1\n", 'c_factor = "1.1"\n', "rc.wcs_125C.c_factor"),
    ("hold_uncertainty_ns = 0.05\n", "hold_uncertainty_ns = 0.05001\n", "block.ogris_demo.hold_uncertainty_ns"),
])
def test_a_broken_spec_is_one_line_naming_the_key(tmp_path, old, new, word):
    path = _bad_spec(tmp_path, old, new)
    with pytest.raises(S.SpecError, match=re.escape(word)):
        S.load(path)
    p = subprocess.run([sys.executable, str(ROOT / "block" / "run.py")], capture_output=True, text=True,
                       env=dict(os.environ, OGRIS_BLOCK_SPEC=str(path)), cwd=tmp_path, timeout=300)
    assert p.returncode == 2 and p.stdout == "" and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert p.stderr.startswith("block: ") and word in p.stderr
