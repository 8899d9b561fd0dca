# ==============================================================================
# spice_log.py                         Error lines of an ngspice log
# ==============================================================================

import re

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|^\s*undefined parameter|"
                   r"too (few|many) parameters for subcircuit|unknown subckt|could not find|"
                   r"is not a valid .* line, ignored|no such vector", re.I)


def log_errors(text):
    """The lines of an ngspice log that report an error, cut to 200 characters."""
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]
