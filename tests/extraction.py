import subprocess

from laven import build, views, xschem

LIMITS = build.ROOT / "signoff" / "laven_cells.limits.toml"


def extract(tmp_path, name, record):
    """Extract the GDS tmp_path/NAME.gds with signoff against the schematic typed from `record`; the netlist's path."""
    folder = tmp_path / name
    folder.mkdir()
    schematic, symbol = views.typed(record)
    (folder / f"{name}.sch").write_text(schematic)
    (folder / f"{name}.sym").write_text(symbol)
    xschem.netlist(folder, tmp_path / "netlist" / f"{name}.spice")
    config = tmp_path / f"{name}.toml"
    config.write_text(f'include = "{LIMITS}"\n\n[library]\ncells = ["{name}"]\n'
                      f'layout = "{tmp_path}/{{cell}}.gds"\nschematic = "{tmp_path}/netlist/{{cell}}.spice"\n'
                      'parasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", str(config), name, "-j", "1", "--out", str(tmp_path / "logs"),
                          "--to", str(tmp_path / "extracted")], cwd=build.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / "extracted" / f"{name}.spice"
