"""Shared test helpers: run a measurement module's main() in this process and read its figures."""
import re

import pytest

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def figures_of(out):
    """{figure: value} of a post script's output; every line must be `name = number`."""
    found = {}
    for line in out.splitlines():
        m = FIGURE_LINE.match(line)
        assert m, f"not a figure line: {line!r}"
        found[m.group(1)] = float(m.group(2))
    return found


@pytest.fixture
def post_run(capsys):
    """post_run(module, rundir): the module's main() on RUNDIR, as (exit status, {figure: value});
    a failed run must print no figure."""
    def run(mod, rundir):
        rc = mod.main(str(rundir))
        out = capsys.readouterr().out
        if rc != 0:
            assert " = " not in out, "a failed run printed a figure"
            return rc, {}
        return rc, figures_of(out)
    return run
