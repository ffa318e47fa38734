"""Schematic netlists from templates"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def environment(folder=TEMPLATES):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)
