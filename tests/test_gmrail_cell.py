"""The VDDG regulator's generator: its parameters (a value just past each limit of the kit's
generators is refused, and another kit), its device table against the regulator's netlist, its
committed schematic, its drawing's units, passives and ports, and the EXTBlock step."""

import re
import shutil
from dataclasses import fields
from pathlib import Path

import pytest

from eistapcells import tech, xschem
from eistapcells.cells import gmrail
from eistapcells.cells.gmrail import GmRailParams

ROOT = Path(__file__).resolve().parents[1]

# The regulator as specified (ports vdd vss vddg vsen vref vdd_su).
NETLIST = """
XMB1 nb nb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XMBP2 nbn nb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XMBN1 nbn nbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMBN2 nb nbn nrs vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XRBB1 nrs nrs1 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB2 nrs1 nrs2 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB3 nrs2 nrs3 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB4 nrs3 nrs4 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB5 nrs4 nrs5 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB6 nrs5 nrs6 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB7 nrs6 nrs7 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB8 nrs7 nrs8 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB9 nrs8 nrs9 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB10 nrs9 nrs10 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB11 nrs10 nrs11 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRBB12 nrs11 vss vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XMT tail nb vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
XM1 d1 p tail vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
XM2 o1 z tail vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
XM3 s3 d1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM4 s4 d1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM3C d1 vcn s3 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XM4C o1 vcn s4 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMCP vcn nb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMCN vcn vcn vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XCC o1 vss cap_cmim w=18.3e-6 l=18.3e-6 m=1
XM6 pg o1 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM7 pg pg vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMP vddg pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=20
XA p y y vdd vss vsen vss gmcell_steer m=8
XRA1 y ya1 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRA2 ya1 ya2 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRA3 ya2 ya3 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRA4 ya3 ya4 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRA5 ya4 ya5 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRA6 ya5 vmid vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XB y z z vdd vss vsen vss gmcell_steer m=8
XRB1 z zb1 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRB2 zb1 zb2 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRB3 zb2 zb3 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRB4 zb3 zb4 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRB5 zb4 zb5 vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XRB6 zb5 vmid vss rppd w=0.5e-6 l=97.4e-6 m=1 b=0
XM vmid vmid vmid vdd vss vsen vss gmcell_steer m=4
XR vref vref vref vdd vss vsen vss gmcell_steer m=4
XP p p p vdd vss vsen vss gmcell_steer m=4
XMD p vmid vsen vsen sg13_lv_pmos w=0.15u l=12u ng=1 m=4
XMD2 p nb vdd vdd sg13_lv_pmos w=0.15u l=14u ng=1 m=1
XMS1 s vddg s1 vdd_su sg13_lv_pmos w=0.15u l=29u ng=1 m=1
XMS1B s1 vddg vdd_su vdd_su sg13_lv_pmos w=0.15u l=29u ng=1 m=1
XMS2 s vddg vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMS3 k s vdd_su vdd_su sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMS4 k s vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMK vddg k vdd_su vdd_su sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMSB nb s vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
"""

PINS = {"sg13_lv_pmos": "dgsb", "sg13_lv_nmos": "dgsb", "rppd": ("p", "m", "b"),
        "cap_cmim": ("c0", "c1"),
        "gmcell_steer": ("in", "out", "dump", "en", "enb", "vddg", "vss")}


def _um(text: str) -> float:
    v = float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    return round(v, 6)


def parse(netlist: str) -> dict:
    """name -> (model, {pin: net}, {param: value}) as GmRailParams.devices() gives it."""
    devs = {}
    for line in netlist.strip().splitlines():
        words = line.split()
        model = next(w for w in words if w in PINS)
        k = words.index(model)
        pins = dict(zip(PINS[model], words[1:k]))
        kv = dict(w.split("=") for w in words[k + 1:])
        if model == "gmcell_steer":
            params = {"m": int(kv["m"])}
        else:
            params = {"w_um": _um(kv["w"]), "l_um": _um(kv["l"]), "m": int(kv["m"])}
            if model == "rppd":
                params["b"] = int(kv["b"])
        devs[words[0]] = (model, pins, params)
    return devs


def test_defaults_are_accepted_and_give_the_netlist():
    assert GmRailParams().devices() == parse(NETLIST)


def test_bias_is_a_beta_multiplier_on_rppd_with_its_start_up():
    devs = GmRailParams().devices()
    assert not any(re.fullmatch(r"XMB[2-8]", n) for n in devs)
    assert not any(re.fullmatch(r"nb[2-7]", net) for _, pins, _ in devs.values()
                   for net in pins.values())
    # XMBP2 mirrors the diode XMB1 into the NMOS diode XMBN1; XMBN2, four times as wide,
    # degenerated by the bars, closes the loop into nb.
    assert devs["XMBP2"] == ("sg13_lv_pmos", {"d": "nbn", "g": "nb", "s": "vdd", "b": "vdd"},
                             {"w_um": 0.5, "l_um": 4.0, "m": 1})
    assert devs["XMBN2"][1] == {"d": "nb", "g": "nbn", "s": "nrs", "b": "vss"}
    assert devs["XMBN2"][2]["w_um"] == 4 * devs["XMBN1"][2]["w_um"]
    bars = [n for n in devs if n.startswith("XRBB")]
    assert bars == [f"XRBB{i}" for i in range(1, 13)]
    assert devs["XRBB1"][1]["p"] == "nrs" and devs["XRBB12"][1]["m"] == "vss"
    # The same bar as the replica's.
    assert devs["XRBB1"][2] == devs["XRA1"][2]
    assert devs["XMSB"] == ("sg13_lv_nmos", {"d": "nb", "g": "s", "s": "vss", "b": "vss"},
                            {"w_um": 0.15, "l_um": 1.0, "m": 1})


def test_bias_into_p_and_the_pull_up_in_series():
    devs = GmRailParams().devices()
    # XMD2: from vdd into p, gate nb, in the vdd n-well.
    assert devs["XMD2"] == ("sg13_lv_pmos", {"d": "p", "g": "nb", "s": "vdd", "b": "vdd"},
                            {"w_um": 0.15, "l_um": 14.0, "m": 1})
    # XMS1 over XMS1B from vdd_su to s, both gates on vddg, both bodies on vdd_su; s1 is theirs.
    assert devs["XMS1"][1] == {"d": "s", "g": "vddg", "s": "s1", "b": "vdd_su"}
    assert devs["XMS1B"][1] == {"d": "s1", "g": "vddg", "s": "vdd_su", "b": "vdd_su"}
    on_s1 = sorted((n, pin) for n, (_, pins, _) in devs.items() for pin, net in pins.items()
                   if net == "s1")
    assert on_s1 == [("XMS1", "s"), ("XMS1B", "d")]
    assert "s1" not in gmrail.PORTS + gmrail.PROBES


def test_ports_and_probes():
    assert gmrail.PORTS == ("vdd", "vss", "vddg", "vsen", "vref", "vdd_su")
    nets = {n for _, pins, _ in GmRailParams().devices().values() for n in pins.values()}
    assert set(gmrail.PORTS) | set(gmrail.PROBES) <= nets


def test_sizes_follow_the_parameters():
    p = GmRailParams(stage_n=6, bank_n=3, bar_n=4, bar_l_um=80.0, cap_um=20.0, mp_nf=16,
                     bbar_n=5, bbar_w_um=1.0, bbar_l_um=60.0, mbn2_w_um=3.0, msb_l_um=2.0,
                     md_m=2, md2_w_um=0.3, md2_l_um=10.0, ms1b_l_um=25.0)
    devs = p.devices()
    assert devs["XA"][2] == devs["XB"][2] == {"m": 6}
    assert devs["XM"][2] == devs["XR"][2] == devs["XP"][2] == {"m": 3}
    assert sorted(n for n in devs if n.startswith("XRA")) == ["XRA1", "XRA2", "XRA3", "XRA4"]
    assert devs["XRA4"][1] == {"p": "ya3", "m": "vmid", "b": "vss"}
    assert devs["XRB1"][2]["l_um"] == 80.0
    assert devs["XCC"][2] == {"w_um": 20.0, "l_um": 20.0, "m": 1}
    assert devs["XMP"][2]["m"] == 16 and devs["XMD"][2]["m"] == 2
    assert [n for n in devs if n.startswith("XRBB")] == [f"XRBB{i}" for i in range(1, 6)]
    assert devs["XRBB5"][1] == {"p": "nrs4", "m": "vss", "b": "vss"}
    assert devs["XRBB3"][2] == {"w_um": 1.0, "l_um": 60.0, "m": 1, "b": 0}
    assert devs["XMBN2"][2] == {"w_um": 3.0, "l_um": 4.0, "m": 1}
    assert devs["XMSB"][2] == {"w_um": 0.15, "l_um": 2.0, "m": 1}
    assert devs["XMD2"][2] == {"w_um": 0.3, "l_um": 10.0, "m": 1}
    assert devs["XMS1B"][2] == {"w_um": 0.15, "l_um": 25.0, "m": 1}
    assert devs["XMS1"][2] == {"w_um": 0.15, "l_um": 29.0, "m": 1}


@pytest.mark.parametrize("name, model", [("md2_w_um", "pmos"), ("md2_l_um", "pmos"),
                                         ("ms1b_w_um", "pmos"), ("ms1b_l_um", "pmos"),
                                         ("ms2_w_um", "nmos"), ("ms2_l_um", "nmos"),
                                         ("mbp2_w_um", "pmos"), ("mbp2_l_um", "pmos"),
                                         ("mbn1_w_um", "nmos"), ("mbn1_l_um", "nmos"),
                                         ("mbn2_w_um", "nmos"), ("mbn2_l_um", "nmos"),
                                         ("msb_w_um", "nmos"), ("msb_l_um", "nmos")])
def test_new_sizes_are_checked_against_their_model(name, model):
    with pytest.raises(ValueError, match=rf"{name}: 29\.005 um is outside the kit's range "
                                         rf"0\.1[35]\.\.29\.0 um for sg13_lv_{model}"):
        GmRailParams(**{name: 29.005})


MOS_W = [f.name for f in fields(GmRailParams)
         if f.name.endswith("_w_um") and f.name not in gmrail.BARS]
MOS_L = [f.name for f in fields(GmRailParams)
         if f.name.endswith("_l_um") and f.name not in gmrail.BARS]


def test_the_removed_parameters_are_gone():
    names = {f.name for f in fields(GmRailParams)}
    assert not names & {"bias_n", "mbr_w_um", "mbr_l_um"}
    assert {"mbp2_w_um", "mbn1_l_um", "mbn2_w_um", "msb_l_um", "bbar_n", "bbar_w_um",
            "bbar_l_um"} <= names
    with pytest.raises(TypeError):
        GmRailParams(bias_n=7)


@pytest.mark.parametrize("name", MOS_W + MOS_L)
def test_mos_just_past_each_limit(name):
    lo = 0.15 if name in MOS_W else 0.13
    if name == "mp_l_um":
        GmRailParams(mp_l_um=0.13, mp_nf=1)   # one finger: the kit's own minimum
        lo = gmrail.MP_L_MIN
        with pytest.raises(ValueError, match=r"mp_l_um: 0\.245 um is under 0\.25 um, where the "
                                             r"gate contacts of the pass device's 20 fingers"):
            GmRailParams(mp_l_um=0.245)
        GmRailParams(mp_l_um=lo)
        GmRailParams(mp_l_um=29.0)
        with pytest.raises(ValueError, match=r"mp_l_um: 29\.005 um is outside"):
            GmRailParams(mp_l_um=29.005)
        with pytest.raises(ValueError, match=r"mp_l_um: 0\.125 um is outside the kit's range "
                                             r"0\.13\.\.29\.0 um for sg13_lv_pmos"):
            GmRailParams(mp_l_um=0.125, mp_nf=1)
        return
    model = "sg13_lv_pmos" if name.split("_")[0] in gmrail.PMOS else "sg13_lv_nmos"
    GmRailParams(**{name: lo})
    GmRailParams(**{name: 29.0})
    with pytest.raises(ValueError, match=rf"{name}: .*outside the kit's range {lo}\.\.29\.0 um "
                                         rf"for {model}"):
        GmRailParams(**{name: round(lo - tech.GRID_UM, 3)})
    with pytest.raises(ValueError, match=rf"{name}: 29\.005 um is outside"):
        GmRailParams(**{name: 29.005})


@pytest.mark.parametrize("name", list(gmrail.BARS))
def test_rppd_just_below_its_minimum(name):
    GmRailParams(**{name: 0.5})
    with pytest.raises(ValueError, match=rf"{name}: 0\.495 um is outside the kit's range at "
                                         rf"least 0\.5 um for rppd"):
        GmRailParams(**{name: 0.495})


def test_cap_just_past_its_limits():
    GmRailParams(cap_um=2.0)
    GmRailParams(cap_um=30.0)
    for bad in (1.995, 30.005):
        with pytest.raises(ValueError, match=rf"cap_um: {bad} um is outside the kit's range "
                                             r"2\.0\.\.30\.0 um for cap_cmim"):
            GmRailParams(cap_um=bad)


@pytest.mark.parametrize("name", gmrail.COUNTS)
@pytest.mark.parametrize("bad", [0, -1, 1.5, "2", True])
def test_counts(name, bad):
    GmRailParams(**{name: 1})
    with pytest.raises(ValueError, match=rf"{name}: .*whole number of at least 1"):
        GmRailParams(**{name: bad})


@pytest.mark.parametrize("bad", ["0.5", None, float("nan"), float("inf")])
def test_not_a_number(bad):
    with pytest.raises(ValueError, match=r"m1_l_um: .*(not a number|not a finite number)"):
        GmRailParams(m1_l_um=bad)


def test_off_the_manufacturing_grid():
    with pytest.raises(ValueError, match=r"bar_l_um: .*off the 0\.005 um manufacturing grid"):
        GmRailParams(bar_l_um=97.4025)


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not supported; only ihp-sg13g2 is"):
        GmRailParams(kit="nokit")


def test_command_lines_refuse_and_name_the_parameter(tmp_path, capsys):
    tcl = tmp_path / "x.tcl"
    assert gmrail.main(["--out", str(tcl), "--mcn-l-um", "29.005"]) == 2
    assert "gmrail: mcn_l_um: 29.005 um is outside the kit's range" in capsys.readouterr().err
    assert gmrail.main(["--out", str(tcl), "--md2-l-um", "0.125"]) == 2
    assert "gmrail: md2_l_um: 0.125 um is outside the kit's range" in capsys.readouterr().err
    assert gmrail.main(["--out", str(tcl), "--mbn2-w-um", "0.145"]) == 2
    assert "gmrail: mbn2_w_um: 0.145 um is outside the kit's range" in capsys.readouterr().err
    assert gmrail.main(["--out", str(tcl), "--bbar-l-um", "0.495"]) == 2
    assert "gmrail: bbar_l_um: 0.495 um is outside the kit's range" in capsys.readouterr().err
    assert gmrail.main(["--out", str(tcl), "--bbar-n", "0"]) == 2
    assert "gmrail: bbar_n: 0 must be a whole number" in capsys.readouterr().err
    assert gmrail.main(["--out", str(tcl), "--kit", "nokit"]) == 2
    assert "kit: 'nokit' is not supported" in capsys.readouterr().err
    assert not tcl.exists()
    sch = tmp_path / "x.sch"
    assert xschem.main(["gmrail", str(sch), "--cap-um", "30.005"]) == 2
    assert "cap_um: 30.005 um is outside the kit's range" in capsys.readouterr().err
    assert xschem.main(["gmrail", str(sch), "--ms1b-w-um", "0.145"]) == 2
    assert "ms1b_w_um: 0.145 um is outside the kit's range" in capsys.readouterr().err
    assert xschem.main(["gmrail", str(sch), "--msb-l-um", "29.005"]) == 2
    assert "msb_l_um: 29.005 um is outside the kit's range" in capsys.readouterr().err
    assert xschem.main(["gmrail", str(sch), "--kit", "nokit"]) == 2
    assert "kit: 'nokit' is not supported" in capsys.readouterr().err
    assert not sch.exists()


def test_committed_schematic_is_generated():
    committed = (ROOT / "xschem" / "gmrail.sch").read_text()
    assert committed == xschem.gmrail_schematic(GmRailParams()), \
        "xschem/gmrail.sch is stale: run make schematics"
    assert "generated by eistapcells.xschem" in committed.splitlines()[6]


def test_schematic_has_every_unit_and_device():
    sch = xschem.gmrail_schematic(GmRailParams())
    units = re.findall(r"^C \{gmcell_steer\.sym\} \S+ \S+ 0 0 \{name=(X[A-Z]_\d+)", sch, re.M)
    assert len(units) == 28 and len(set(units)) == 28
    assert sum(u.startswith("XA_") for u in units) == 8
    assert len(re.findall(r"^C \{sg13g2_pr/rppd\.sym\}", sch, re.M)) == 24
    assert "body=vss" in sch and "b=0" in sch
    assert len(re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\}", sch, re.M)) == 1
    mos = re.findall(r"^C \{sg13g2_pr/sg13_lv_[np]mos\.sym\} \S+ \S+ 0 0 \{name=(\w+)", sch, re.M)
    assert len(mos) == 25 and {"MD2", "MS1", "MS1B", "MBP2", "MBN1", "MBN2", "MSB"} <= set(mos)
    assert not {f"MB{i}" for i in range(2, 9)} & set(mos)
    assert "lab=s1}" in sch and "w=18.3e-6" in sch and "lab=nrs11}" in sch
    assert "lab=nb2}" not in sch


def test_rppd_value_is_the_symbols_expression():
    # The kit's rppd.sym: (70e-6/w + 260*((b+1)*l + (1.081*(w+6e-9)+0.18e-6)*b)/(w+6e-9))/m
    assert xschem.rppd_ohm(0.5, 97.4) == pytest.approx(140 + 260 * 97.4e-6 / 0.506e-6)


def test_generator_calls_of_the_passives():
    table = gmrail.passive_table(GmRailParams())
    gen, params, labels = table["bars"]
    assert gen == "rppd" and params["bar"] == 0 and params["guard"] == 0 and params["nx"] == 12
    assert len(labels) == 24
    gen, params, labels = table["bias_bars"]
    assert gen == "rppd" and params["bar"] == 0 and params["guard"] == 0 and params["nx"] == 12
    assert params["w"] == 0.5 and params["l"] == 97.4 and len(labels) == 24
    gen, params, labels = table["cap"]
    assert gen == "cap_cmim" and params["guard"] == 0 and params["w"] == params["l"] == 18.3
    gen, params, labels = table["mp"]
    assert params["nf"] == 20 and params["w"] == 5.0 and len(labels) == 40


needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")


@pytest.fixture(scope="module")
def script():
    from eistapcells import kitgeom
    p = GmRailParams()
    return gmrail.layout_script(p, kitgeom.probe(gmrail.device_table(p)),
                                gmrail.probe_labels(gmrail.passive_table(p)),
                                gmrail.unit_script(), gds_path="g.gds", lef_path="g.lef")


@needs_magic
def test_drawing_places_every_unit_as_an_instance(script):
    units = re.findall(r"^getcell gmcell_steer( v)?$", script, re.M)
    assert len(units) == 28
    names = re.findall(r"^identify (x[abmrp]_\d+)$", script, re.M)
    assert len(set(names)) == 28
    # The unit is drawn in the same run, by its own generator, before gmrail.
    assert script.index("load gmcell_steer") < script.index("load gmrail")


@needs_magic
def test_drawing_has_its_passives_from_the_kit(script):
    assert re.search(r"^magic::gencell sg13g2::rppd xr .*\bnx 12 bar 0 guard 0\b", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::rppd xrb .*\bnx 12 bar 0 guard 0\b", script,
                     re.M)
    assert re.search(r"^magic::gencell sg13g2::cap_cmim xcc .*\bguard 0\b", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_pmos xmp .*\bnf 20\b", script, re.M)
    assert "gds write g.gds" in script and "lef write g.lef" in script


@needs_magic
def test_drawing_has_the_new_devices(script):
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_pmos xmd2 w 0\.15 l 14 ", script, re.M)
    for inst in ("xms1", "xms1b"):
        assert re.search(rf"^magic::gencell sg13g2::sg13_lv_pmos {inst} w 0\.15 l 29 ", script,
                         re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_nmos xms2 w 0\.15 l 2 ", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_pmos xmbp2 w 0\.5 l 4 ", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_nmos xmbn1 w 0\.5 l 4 ", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_nmos xmbn2 w 2 l 4 ", script, re.M)
    assert re.search(r"^magic::gencell sg13g2::sg13_lv_nmos xmsb w 0\.15 l 1 ", script, re.M)
    assert not re.search(r"^magic::gencell sg13g2::\S+ xmb[2-8] ", script, re.M)


@needs_magic
def test_ports_in_order_and_probes_labelled(script):
    lines = script.splitlines()
    start = lines.index("load gmrail -silent")
    labels = [(lines[i].split()[1], lines[i].split()[3], lines[i + 1]) for i, line in
              enumerate(lines) if line.startswith("label ") and i > start]
    ports = [(n, port) for n, _, port in labels if port.startswith("port make")]
    assert ports == [(n, f"port make {k}") for k, n in enumerate(gmrail.PORTS, start=1)]
    assert {n for n, layer, _ in labels} == set(gmrail.PORTS) | set(gmrail.PROBES)
    assert all(layer.startswith("metal") for _, layer, _ in labels)


def test_extblock_covers_the_bars(tmp_path):
    kdb = pytest.importorskip("klayout.db")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    top.shapes(layout.layer(128, 0)).insert(kdb.Box(0, 430, 500, 10430))
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(0, 0, 500, 430))
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(0, 10430, 500, 10860))
    top.shapes(layout.layer(128, 0)).insert(kdb.Box(980, 430, 1480, 10430))
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(5000, 0, 5200, 400))   # a gate: no bar
    gds = tmp_path / "t.gds"
    layout.write(str(gds))
    assert gmrail.add_extblock(str(gds)) == 1
    back = kdb.Layout()
    back.read(str(gds))
    block = kdb.Region(back.top_cell().begin_shapes_rec(back.layer(111, 0)))
    # Rppd.d: 0.18 um around each bar's poly; the 0.12 um gap between the two bars is closed.
    assert block.bbox() == kdb.Box(-180, -180, 1660, 11040)
    assert block.count() == 1
