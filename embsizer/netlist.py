# Netlist rendering

from pathlib import Path

import jinja2

from . import design as design_file
from . import topology

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = {"inpair": topology.inpair}


def render(cell_name, design_path, rows=None):
    """Render one cell's subcircuit from its template."""
    if cell_name not in CELLS:
        raise ValueError(f"no template for cell {cell_name}; known cells: {', '.join(CELLS)}")
    design = design_file.load(design_path)
    cell = CELLS[cell_name](design, rows=rows)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(f"{cell_name}.spice.j2").render(cell=cell, source=Path(design_path).as_posix())


def write(cell_name, design_path, output):
    text = render(cell_name, design_path)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
