# ==============================================================================
# sinc3_icarus.py                      Runs rovsig_sinc3 on a bit list in Icarus
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from scripts.sinc3 import DECIMATION

ROOT   = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "rovsig_sinc3.sv"
READER = ROOT / "rtl" / "tb" / "rovsig_sinc3_reader.sv"
WIDTH  = 20

_WORD  = re.compile(rf"WORD (\d+) ([01xzXZ]{{{WIDTH}}})")
_RESET = re.compile(rf"RESET ([01xzXZ]) ([01xzXZ]{{{WIDTH}}})")
_DONE  = re.compile(r"DONE (\d+)")


class IcarusError(RuntimeError):
    pass


def _signed(text):
    value = int(text, 2)
    return value - (1 << WIDTH) if value >> (WIDTH - 1) else value


def parse(text, count):
    """Words printed by the reader, as {last bit: word}; anything unexpected raises."""
    found, reset_seen, done = {}, False, None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish called" in line:
            continue
        if match := _RESET.fullmatch(line):
            if re.search("[xzXZ]", line[6:]):
                raise IcarusError(f"unknown output in reset: {line}")
            if match[1] != "0" or int(match[2], 2) != 0:
                raise IcarusError(f"reset does not clear the outputs: {line}")
            reset_seen = True
        elif match := _WORD.fullmatch(line):
            if re.search("[xzXZ]", match[2]):
                raise IcarusError(f"unknown bits in the word after bit {match[1]}: {match[2]}")
            found[int(match[1])] = _signed(match[2])
        elif line.startswith("UNKNOWN "):
            raise IcarusError(f"valid is unknown after bit {line.split()[1]}")
        elif match := _DONE.fullmatch(line):
            done = int(match[1])
        else:
            raise IcarusError(f"unexpected line from the reader: {line[:120]}")

    expected = list(range(DECIMATION, count + 1, DECIMATION))
    if not reset_seen:
        raise IcarusError("the reader printed no reset line")
    if done != count:
        raise IcarusError(f"the reader stopped before bit {count}")
    if list(found) != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise IcarusError(f"words after bits {expected} expected; missing {missing}, unexpected {extra}")
    return found


def decode(bits, folder, timeout=120):
    """Runs the bits through the RTL and returns its words as {last bit: word}."""
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    if len(bits) < DECIMATION:
        raise ValueError(f"{len(bits)} bits give no word")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bit_file = folder / "sinc3_bits.txt"
    bit_file.write_text("".join(f"{bit}\n" for bit in bits))
    program = folder / "sinc3_reader.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(DESIGN), str(READER)],
                              capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise IcarusError(f"iverilog failed: {compiled.stderr.strip()[:400]}")

    ran = subprocess.run(["vvp", "-n", str(program), f"+bits={bit_file}", f"+count={len(bits)}"],
                         capture_output=True, text=True, timeout=timeout, cwd=folder)
    (folder / "sinc3_reader.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise IcarusError(f"vvp failed with exit code {ran.returncode}: {ran.stderr.strip()[:400]}")
    return parse(ran.stdout, len(bits))
