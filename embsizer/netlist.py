# Netlist rendering

from pathlib import Path

import jinja2

from . import sizing as sizing_file
from . import topology

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = {"inpair": topology.inpair, "varsource": topology.varsource, "dynamp": topology.dynamp,
         "integrator": topology.integrator}
VARIANTS = {"dynamp": ("cmbreak",), "integrator": ("ccon",)}


def render(cell_name, sizing_path, rows=None, variant=None):
    """Render one cell's subcircuit, or a test variant of it, from its template and the sizing file."""
    if cell_name not in CELLS:
        raise ValueError(f"no template for cell {cell_name}; known cells: {', '.join(CELLS)}")
    if variant is not None and variant not in VARIANTS.get(cell_name, ()):
        raise ValueError(f"cell {cell_name} has no variant {variant}")
    cell = CELLS[cell_name](sizing_file.load_sizing(sizing_path), rows=rows)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(f"{cell_name}.spice.j2").render(
        cell=cell, source=Path(sizing_path).as_posix(), variant=variant)


def write(cell_name, sizing_path, output, variant=None):
    text = render(cell_name, sizing_path, variant=variant)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
