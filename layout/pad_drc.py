"""Whole pad DRC."""

import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import drc  # noqa: E402
from coil import kit as kitfile  # noqa: E402

TOP = "daupad"
TIME_OUT = 1200     # s, Magic takes about 10 s on the pad
MARK = "PADDRC "

# Magic goes on after a failed command and makes an empty cell for a name it can't
# read, so the script stops at the first error and proves the cell came from the file.
SCRIPT = """\
if {[catch {
    gds read %(gds)s
    if {[cellname list exists %(top)s] eq "0"} { error "no cell %(top)s in the GDS" }
    load %(top)s
    select top cell
    box grow center 10um
    drc euclidean on
    drc style drc(full)
    puts "PADDRC STYLE [drc list style]"
    drc check
    drc catchup
    puts "PADDRC TOTAL [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "PADDRC RULE [llength $boxes] $why" }
    puts "PADDRC END"
} message]} { puts "PADDRC FAILED $message" }
quit -noprompt
"""


def magic_violations(text):
    """Violations by rule from what the script printed."""
    lines = [line[len(MARK):] for line in text.splitlines() if line.startswith(MARK)]
    failed = [line for line in lines if line.startswith("FAILED ")]
    if failed:
        raise drc.DrcError(f"Magic stopped: {failed[0][7:]}")
    if "STYLE drc(full)" not in lines:
        raise drc.DrcError("Magic did not take its full rules")
    if not lines or lines[-1] != "END":
        raise drc.DrcError("Magic did not reach the end of its script")

    # rules by the name in parentheses, or by the whole text
    counts, total = Counter(), None
    for line in lines:
        word, _, rest = line.partition(" ")
        found = re.fullmatch(r"(\d+) (.+)", rest)
        if word == "TOTAL" and rest.isdigit():
            total = int(rest)
        elif word == "RULE" and found:
            named = re.search(r"\(([^()]*\.[^()]*)\)\s*$", found[2])
            counts[named[1].strip() if named else found[2].strip()] += int(found[1])
        elif word not in ("STYLE", "END"):
            raise drc.DrcError(f"Magic printed a line that can't be read: {line}")
    if total is None:
        raise drc.DrcError("Magic printed no total")
    if total != sum(counts.values()):
        raise drc.DrcError(f"Magic's total {total} is not the sum of its rules, "
                           f"{sum(counts.values())}")
    return counts


def magic(gds, folder, top=TOP):
    """Magic's full rules on top, hierarchical, with the kit's tech file."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise drc.DrcError(f"{gds} is not there")
    program = shutil.which("magic")
    if program is None:
        raise drc.DrcError("magic is not on the PATH")
    rc_file = kitfile.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc_file.is_file():
        raise drc.DrcError(f"{rc_file} is not there")

    # run in batch with the kit's rc file
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "magic_drc.tcl"
    script.write_text(SCRIPT % {"gds": gds, "top": top})
    log = folder / "magic.log"
    log.unlink(missing_ok=True)
    command = [program, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise drc.DrcError(f"Magic took more than {TIME_OUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise drc.DrcError(f"magic exited with {result.returncode}; see {log}")
    try:
        return magic_violations(result.stdout)
    except drc.DrcError as error:
        raise drc.DrcError(f"{error}; see {log}") from None


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python layout/pad_drc.py GDS FOLDER")
    gds, folder = sys.argv[1], Path(sys.argv[2])
    tools = {"the kit's KLayout deck": lambda: drc.run(gds, folder / "klayout", top=TOP),
             "Magic's full rules": lambda: magic(gds, folder / "magic")}
    failed = False
    for tool, check in tools.items():
        print(f"running {tool} on {TOP} in {gds}")
        began = time.time()
        try:
            counts = check()
        except (drc.DrcError, kitfile.KitError) as error:
            print(f"pad DRC: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, count in sorted(counts.items()):
            print(f"  {rule}: {count}")
        total = sum(counts.values())
        print(f"  {total} violations, {time.time() - began:.0f} s")
        failed = failed or total > 0
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
