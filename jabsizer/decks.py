"""SPICE templates"""

from pathlib import Path

import jinja2


def spice_number(value: float) -> str:
    """The shortest text that reads back as exactly `value`: 1 for 1.0, 1.75, 0.15.

    Not f"{value:g}": that keeps 6 digits and would change a size such as 1.2345678.
    """
    value = float(value)
    return f"{int(value)}" if value.is_integer() else str(value)


_TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "spice"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
_TEMPLATES.filters["number"] = spice_number


def render(template: str, **values) -> str:
    """A netlist or deck from one of the package's jinja2 templates (jabsizer/spice/)."""
    return _TEMPLATES.get_template(template).render(**values)
