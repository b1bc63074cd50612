"""Netlist rendering"""

from pathlib import Path

import jinja2

from . import design as designs
from . import kits

COMMAND = "caybiastune netlist {kit}"

# Benches of cbt_core, which a kit renders once its design file holds the transconductor
CORE_BENCHES = {"gm", "trim", "supply", "startup"}


def render(kit_name, root="."):
    """{relative output path: text} for every cell and bench of one kit, written nowhere."""
    kit = kits.kit(kit_name)
    design = designs.load(kit.name, root)
    templates = Path(root, "templates")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    context = {"kit": kit, "design": design, "command": COMMAND.format(kit=kit.name), "design_file": f"design/{kit.name}.toml"}

    # Collect the cell and bench templates
    jobs = [(path, Path("cells", kit.name, path.name.removesuffix(".j2"))) for path in sorted((templates / kit.name).glob("*.spice.j2"))]
    jobs += [(path, Path("benches", kit.name, path.name.removesuffix(".j2"))) for path in sorted((templates / "benches").glob("*.j2"))
             if "gm" in design or path.name.removesuffix(".sp.j2") not in CORE_BENCHES]
    if not jobs:
        raise designs.DesignError(f"{templates}: no templates for kit {kit.name}")

    # Render every one before anything is written
    texts = {}
    for path, target in jobs:
        name = path.relative_to(templates).as_posix()
        try:
            text = environment.get_template(name).render(context | {"template": f"templates/{name}"})
        except jinja2.TemplateError as error:
            raise designs.DesignError(f"templates/{name}: {error}") from None
        texts[target] = text.rstrip("\n") + "\n"
    return texts


def write(kit_name, root=".", out=None):
    """Render one kit and write its files below out (the project's root by default). Returns the paths."""
    texts = render(kit_name, root)
    written = []
    for target, text in texts.items():
        path = Path(out or root, target)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
