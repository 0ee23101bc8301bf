"""Render a sizing into its cell netlist from the Jinja2 template."""

from pathlib import Path

import jinja2

from gauge import kit

TEMPLATES = Path(__file__).parent / "templates"


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
    )


def device_name(device: str) -> str:
    if device not in kit.DEVICES:
        raise kit.SizeError(f"unknown device {device!r}")
    return kit.DEVICES[device].name


def render(template: str, sizing, command: str) -> str:
    sizing.check()
    text = environment().get_template(template).render(s=sizing, dev=device_name, command=command)
    return text


def write(template: str, sizing, command: str, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(template, sizing, command))
    return out
