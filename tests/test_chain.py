# ---------------------------------------------------------------------------
# test_chain.py: shared-well pseudo-resistor chain block
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp import netlist
from cluster_clamp.blocks.pseudo_resistor_chain import PseudoResistorChain
from cluster_clamp.build import build
from cluster_clamp.description import DescriptionError, read
from cluster_clamp.geometry.drawing import Box
from cluster_clamp.geometry.channel import clashes, pack
from cluster_clamp.kits import sky130
from ngspice_deck import simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
CASES = ROOT / "tests" / "cases"

# The chain's small-signal value against eight lone cells of the same sizes.
SERIES_TOLERANCE = 0.03
CHAIN_TARGET = 200e6


@pytest.fixture(scope="module")
def chain():
    cells, _ = read(DESIGN)
    return cells["pseudo_resistor_chain"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("chain")
    build(DESIGN, "sky130", out, ["pseudo_resistor_chain"])
    return out


# ---- wells ---------------------------------------------------------------------
def regions(path, *names):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return [db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged() for name in names]


def test_one_well_per_node_and_one_deep_well(built, chain):
    nwell, dnwell, diff, psdm = regions(built / "gds" / "pseudo_resistor_chain.gds", "nwell", "dnwell", "diff", "psdm")
    pfets = diff & psdm
    chain_wells = [polygon for polygon in nwell.each() if not (db.Region(polygon) & pfets).is_empty()]
    assert len(chain_wells) == chain.cells + 1
    for polygon in chain_wells:
        assert len((pfets & db.Region(polygon)).merged()) in (1, 2)
    assert dnwell.count() == 1
    pocket_well = [polygon for polygon in nwell.each() if not (db.Region(polygon) & dnwell).is_empty()]
    assert len(pocket_well) == 1 and pocket_well[0].holes() == chain.cells


def test_area_is_printed_against_a_lone_cell(chain, capsys):
    drawing, _ = chain.draw(sky130)
    words = chain.report(sky130, drawing)
    box = drawing.cell.dbbox()
    assert f"{box.width() * box.height() / chain.cells:.1f} um2 per cell" in words
    assert "against" in words and "drawn alone" in words


# ---- description -----------------------------------------------------------------
@pytest.mark.parametrize("value, message", [("0", "at least one cell"), ('"eight"', "whole number")])
def test_bad_cell_count(tmp_path, value, message):
    path = tmp_path / "clamp.toml"
    path.write_text(f'kits = ["sky130"]\n[cell.x]\nprimitive = "pseudo_resistor_chain"\ncells = {value}\n')
    with pytest.raises((DescriptionError, ValueError), match=message):
        cells, _ = read(path)
        cells["x"].subckt(sky130)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_short_chains_build(tmp_path, count):
    path = tmp_path / "clamp.toml"
    path.write_text(f'kits = ["sky130"]\n[cell.x]\nprimitive = "pseudo_resistor_chain"\ncells = {count}\n')
    build(path, "sky130", tmp_path / "out")
    text = (tmp_path / "out" / "spice" / "x.spice").read_text()
    assert sum(line.startswith("X") for line in text.splitlines()) == 4 * count


# ---- the chain in ngspice ---------------------------------------------------------
def sweep(tmp_path, cells, count):
    """{name: [(VBC, small-signal R)]}, A and B at 1.65 V, 1 mV step at A."""
    body = ["VDD vdd 0 3.3", "VBC vbc 0 0", "VB b 0 1.65"]
    # Below about 0.6 V the chain passes under 0.2 pA for 1 mV, near ngspice's current tolerance.
    control = ["set wr_singlescale", "dc vbc 0.6 1.5 0.01"]
    for name in cells:
        body += [f"VZERO_{name} zero_{name} 0 1.65", f"VSTEP_{name} step_{name} 0 1.651",
                 f"XZERO_{name} zero_{name} b vbc vdd 0 {name}", f"XSTEP_{name} step_{name} b vbc vdd 0 {name}"]
        control += [f"let r_{name} = 0.001 / (i(vzero_{name}) - i(vstep_{name}))", f"wrdata {name}.txt r_{name}"]
    body.append(".options reltol=1e-5 abstol=1e-15 vntol=1e-8")
    text = "\n".join(cells.values()) + "\n"
    stdout = simulate(tmp_path, "chain against lone cells", text, body, control)
    found = {}
    for name in cells:
        path = tmp_path / f"{name}.txt"
        assert path.is_file(), stdout[-2000:]
        rows = [tuple(float(word) for word in line.split()) for line in path.read_text().splitlines() if line.strip()]
        assert len(rows) == 91 and all(len(row) == 2 for row in rows), path.read_text()[:300]
        found[name] = rows
    return found


def series_error(chain_rows, single_rows, count, target):
    """At the first VBC where the chain falls below target: (VBC, chain R over count lone cells - 1)."""
    for (vbc, chain_r), (_, single_r) in zip(chain_rows, single_rows):
        if not (chain_r > 0 and single_r > 0):
            raise AssertionError(f"at VBC {vbc:.2f} V the sweep reads {chain_r:.3g} and {single_r:.3g} ohm")
        if chain_r < target:
            return vbc, chain_r / (count * single_r) - 1
    raise AssertionError(f"the chain never falls below {target:.3g} ohm: it ends at {chain_rows[-1][1]:.3g}")


def texts(chain):
    made = chain.subckt(sky130)
    single = chain.single().subckt(sky130)
    shorted = chain.subckt(sky130)
    shorted.name = "chain_shorted"
    lines = netlist.Subckt.text(shorted).replace(".ends chain_shorted", "RSHORT N2 N3 1\n.ends chain_shorted")
    return {"chain": made.text().replace(chain.name, "chain"), "single": single.text().replace(single.name, "single"),
            "chain_shorted": lines}


@pytest.fixture(scope="module")
def swept(chain, tmp_path_factory):
    return sweep(tmp_path_factory.mktemp("chain_sim"), texts(chain), chain.cells)


def test_chain_is_eight_cells_in_series(swept, chain):
    vbc, error = series_error(swept["chain"], swept["single"], chain.cells, CHAIN_TARGET)
    assert abs(error) < SERIES_TOLERANCE, (vbc, error)


def test_shorted_cell_is_seen(swept, chain):
    vbc, error = series_error(swept["chain_shorted"], swept["single"], chain.cells, CHAIN_TARGET)
    assert abs(error) > SERIES_TOLERANCE, (vbc, error)


def test_series_error_limits():
    single = [(0.0, 30e6), (1.0, 24e6)]
    inside = [(0.0, 240e6), (1.0, 192e6 * (1 + 0.999 * SERIES_TOLERANCE))]
    assert series_error(inside, single, 8, CHAIN_TARGET)[1] < SERIES_TOLERANCE
    outside = [(0.0, 240e6), (1.0, 192e6 * (1 + 1.001 * SERIES_TOLERANCE))]
    assert series_error(outside, single, 8, CHAIN_TARGET)[1] > SERIES_TOLERANCE
    with pytest.raises(AssertionError, match="sweep reads"):
        series_error([(0.0, -240e6), (1.0, 192e6)], single, 8, CHAIN_TARGET)
    with pytest.raises(AssertionError, match="never falls"):
        series_error([(0.0, 240e6), (1.0, 210e6)], single, 8, CHAIN_TARGET)


# ---- channel clashes --------------------------------------------------------------
def pad(x, bottom=1.0):
    return Box(x - 0.13, bottom, x + 0.13, bottom + 0.4)


def clashes_of(pins):
    marked = [(net, box, side) for net, box, side in pins]
    return clashes(sky130, marked, pack(sky130, marked), 0.0)


def test_drops_of_two_nets_keep_met1_spacing():
    # drops 0.26 um wide: centres 0.40 um apart leave 0.14 um, 0.395 um leave 0.135 um
    assert clashes_of([("P", pad(0.0), "above"), ("Q", pad(0.40, bottom=3.0), "above")]) == []
    for order in ((0.0, 0.395), (0.395, 0.0)):
        with pytest.raises(ValueError, match="too close"):
            clashes_of([("P", pad(order[0]), "above"), ("Q", pad(order[1], bottom=3.0), "above")])
    # from opposite sides the packing puts the upper pin's track above the lower pin's
    assert clashes_of([("P", pad(0.0), "above"), ("Q", pad(0.395, bottom=-3.0), "below")]) == []


def test_drops_of_one_net_coincide_or_keep_apart():
    def one_net(x):
        return clashes_of([("P", pad(0.0), "above"), ("P", pad(x, bottom=3.0), "above")])

    assert one_net(0.0) == [] and one_net(0.40) == []
    # a met1 notch under 0.14 um, and vias under via.2 apart
    assert one_net(0.395) != [] and one_net(0.26) != []
