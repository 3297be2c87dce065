"""Shared test fixtures."""

import json
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def run_tool(command: list, timeout: float = 120) -> subprocess.CompletedProcess:
    """Run a tool from the repository root and echo what it printed."""
    print("running: " + " ".join(str(part) for part in command))
    result = subprocess.run(
        [str(part) for part in command], cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    print(result.stdout + result.stderr, end="")
    return result


@pytest.fixture(scope="session")
def sizing_record(tmp_path_factory) -> Path:
    """Write a fresh sizing record so that no test reads build/."""
    path = tmp_path_factory.mktemp("sizing") / "polyphase.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.polyphase", "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def generated_netlist(tmp_path_factory, sizing_record) -> Path:
    """Generate the filter netlist from the fresh record."""
    path = tmp_path_factory.mktemp("netlist") / "polyphase.spice"
    result = run_tool([HDL21_PYTHON, ROOT / "generators" / "polyphase.py", "--record", sizing_record, "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def vga_record(tmp_path_factory, sizing_record) -> Path:
    """Write a fresh VGA sizing record from the fresh filter record."""
    path = tmp_path_factory.mktemp("vga_sizing") / "gilbert_vga.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.vga", "--polyphase", sizing_record, "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def vga_netlist(tmp_path_factory, vga_record) -> Path:
    """Generate the VGA netlist from the fresh record."""
    path = tmp_path_factory.mktemp("vga_netlist") / "gilbert_vga.spice"
    result = run_tool([HDL21_PYTHON, ROOT / "generators" / "gilbert_vga.py", "--record", vga_record, "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def bias_record(tmp_path_factory, vga_record) -> Path:
    """Write a fresh bias and control sizing record from the fresh VGA record."""
    path = tmp_path_factory.mktemp("bias_sizing") / "bias.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.bias", "--vga", vga_record, "--output", path], timeout=600)
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def bias_netlists(tmp_path_factory, bias_record) -> dict:
    """Generate the bias and control netlists from the fresh record."""
    folder = tmp_path_factory.mktemp("bias_netlist")
    paths = {}
    for cell in ("bias", "control"):
        path = folder / f"{cell}.spice"
        result = run_tool([HDL21_PYTHON, ROOT / "generators" / "bias_control.py", "--record", bias_record, "--cell", cell, "--output", path])
        assert result.returncode == 0, result.stderr
        paths[cell] = path
    return paths


@pytest.fixture(scope="session")
def output_netlist(tmp_path_factory, vga_record) -> Path:
    """Generate the output cell's netlist from a fresh output record of the fresh VGA record."""
    folder = tmp_path_factory.mktemp("output_netlist")
    record = folder / "output.json"
    result = run_tool([PYTHON, "-m", "vilma.sizing.output", "--vga", vga_record, "--output", record])
    assert result.returncode == 0, result.stderr
    path = folder / "output.spice"
    result = run_tool([HDL21_PYTHON, ROOT / "generators" / "output.py", "--record", record, "--output", path])
    assert result.returncode == 0, result.stderr
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def netlist_devices(generated_netlist) -> Counter:
    """Count the kit devices of the generated netlist by model."""
    counts = Counter()
    for line in generated_netlist.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            counts.update(token for token in tokens if token in ("rppd", "cap_cmim"))
    return counts


def changed_record(sizing_record: Path, folder: Path, name: str, change) -> Path:
    """Write a copy of the sizing record with one change applied."""
    record = json.loads(sizing_record.read_text())
    change(record)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(record))
    return path


def assert_refused(tool, record: Path, output: Path, says: str | None = None):
    """Run a tool on a record and check that it stops without writing."""
    result = tool(record, output)
    assert result.returncode != 0
    assert not output.exists()
    if says:
        assert says in result.stderr


# SG13G2 metal layers Metal1 to TopMetal2, and the purposes of drawn shapes, pins and texts
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
DRAWN, PIN, TEXT = 0, 2, 25
GRID_NM = 5


def top_cell(layout: db.Layout) -> db.Cell:
    tops = layout.top_cells()
    assert len(tops) == 1, [cell.name for cell in tops]
    return tops[0]


def flat_region(layout: db.Layout, layer: int, datatype: int) -> db.Region:
    """Return the merged shapes of one layer over the whole hierarchy."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top_cell(layout).begin_shapes_rec(index)).merged()


def port_labels(layout: db.Layout) -> list:
    """Return (text, layer, datatype, position) of every text drawn in the top cell."""
    labels = []
    top = top_cell(layout)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.text_string, info.layer, info.datatype, shape.text_pos))
    return labels


def assert_ports_labelled(layout: db.Layout, ports: list):
    """Check that the top cell's texts are the ports, on metal text layers, and that no kit cell adds one."""
    labels = port_labels(layout)
    print(f"layout: labels {[(text, layer, datatype) for text, layer, datatype, _ in labels]}")
    assert sorted(text for text, *_ in labels) == sorted(ports)
    for text, layer, datatype, _ in labels:
        assert layer in METAL_LAYERS and datatype == TEXT, f"{text} is on {layer}/{datatype}"
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT:
            texts = db.Texts(top_cell(layout).begin_shapes_rec(index))
            assert texts.count() == sum(1 for _, layer, datatype, _ in labels if (layer, datatype) == (info.layer, info.datatype))


def assert_labels_on_metal(layout: db.Layout):
    """Check that each label and its pin box sit on drawn metal of their layer."""
    for text, layer, _, position in port_labels(layout):
        # Probe the label point with a 2 nm square, and its pin box with the drawn metal
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        metal = flat_region(layout, layer, DRAWN)
        pins = flat_region(layout, layer, PIN).interacting(probe)
        on_metal = (probe - metal).is_empty()
        pin_inside = not pins.is_empty() and (pins - metal).is_empty()
        print(f"layout: {text} on {layer}: drawn metal {on_metal}, pin box inside metal {pin_inside}")
        assert on_metal and pin_inside, f"label {text} on layer {layer} is not on its metal"


def assert_on_grid(layout: db.Layout):
    """Check every point of every shape against the 5 nm grid."""
    grid = round(GRID_NM * 1e-3 / layout.dbu)
    assert grid >= 1 and abs(grid * layout.dbu - GRID_NM * 1e-3) < 1e-12
    top = top_cell(layout)
    checked = 0
    off_grid = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, transformation = shapes.shape(), shapes.trans()
            # Skip kit device texts, because the rppd PCell centres them off the grid
            if shape.is_text() and shapes.cell_index() != top.cell_index():
                shapes.next()
                continue
            if shape.is_text():
                points = [transformation * shape.text_pos]
            else:
                points = list(shape.polygon.transformed(transformation).each_point_hull())
            checked += 1
            for point in points:
                if point.x % grid or point.y % grid:
                    off_grid.append((str(info), point.x * layout.dbu, point.y * layout.dbu))
            shapes.next()
    print(f"layout: {checked} shapes checked on the {GRID_NM} nm grid")
    assert checked > 0
    assert not off_grid, f"{len(off_grid)} points off the grid, first {off_grid[:5]}"


def vga_schematic_deck(title: str, record: dict, lines: list, models: str) -> str:
    """Return a deck of the VGA schematic at tt with ideal 3 mA tails, the plan's load and extra lines."""
    levels, load = record["levels"], record["load"]
    return "\n".join([
        f"* {title}",
        models,
        f".include {ROOT / 'netlist' / 'gilbert_vga.spice'}",
        "Vsupply vcc 0 3.3",
        f"Vbias vcc bias {levels['lower_base_v']!r}",
        "Itail_p tail_p 0 3m",
        "Itail_n tail_n 0 3m",
        f"Vquad_n vcc quad_n {levels['off_base_v']!r}",
        f"Vdump vcc dump {levels['dump_base_v']!r}",
        f"Vcascode vcc cascode {levels['cascode_base_v']!r}",
        "Xdut in_p in_n tail_p tail_n quad_p quad_n dump cascode out_p out_n 0 gilbert_vga",
        f"Rload_p vcc out_p {load['load_ohm']!r}",
        f"Rload_n vcc out_n {load['load_ohm']!r}",
        f"Rbleed_p vcc out_p {1 / load['bleed_conductance_s']!r}",
        f"Rbleed_n vcc out_n {1 / load['bleed_conductance_s']!r}",
        f"Cload_p out_p 0 {load['bleed_capacitance_f']!r}",
        f"Cload_n out_n 0 {load['bleed_capacitance_f']!r}",
        "* Hold both outputs at the output level for DC only",
        "Lhold_p out_p hold 1",
        "Lhold_n out_n hold 1",
        f"Vhold vcc hold {levels['output_v']!r}",
        *lines,
        "",
    ])


def replica_lines(record: dict, share: float) -> list:
    """Return a translinear replica that sets quad_p for a DC share, as the benches do."""
    repeats = record["choice"]["steering_repeats"]
    lines = [f"Vreplica vcc replica {record['levels']['dump_base_v']!r}"]
    for repeat in range(repeats):
        lines.append(f"Xreplica_on_{repeat} replica replica replica_on 0 npn13G2 Nx={record['choice']['steering_nx']}")
        lines.append(f"Xreplica_off_{repeat} replica replica replica_off 0 npn13G2 Nx={record['choice']['steering_nx']}")
    lines += [f"Ireplica_on replica_on 0 {3e-3 * share!r}", f"Ireplica_off replica_off 0 {3e-3 * (1 - share)!r}", "Equad quad_p dump replica_off replica_on 1"]
    return lines


def tt_header(folder: Path, vdd: float = 3.3) -> Path:
    """Write the tt header that sign-off would write, without mismatch."""
    from vilma import kit, simulate

    models = kit.models_dir()
    lines = [
        "* tt",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        simulate.model_lines(),
        f".param vdd={vdd}",
        "",
    ]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines))
    return path
