#!/usr/bin/env python3
"""Reads each LEF view into OpenROAD after the kit's technology LEF.

A view passes when OpenROAD prints no warning and no error for it and creates one
library cell for each MACRO in the file. Exit status is 0 when every view passes,
1 when one does not, and 2 when a view cannot be judged (no OpenROAD, no file, no
technology LEF, a crash or a time-out).
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TIMEOUT_S = 120

MACRO = re.compile(r"^\s*MACRO\s+\S+", re.MULTILINE)
CREATED = re.compile(r"LEF file: (?P<path>.+), created (?P<cells>\d+) library cells")
TROUBLE = re.compile(r"\[(WARNING|ERROR)\b|^Error:|\bERROR\b", re.MULTILINE)


class Unjudged(Exception):
    """The view cannot be read into OpenROAD at all."""


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK", "sky130A")
    if not root:
        raise Unjudged("PDK_ROOT is not set")
    path = os.path.join(root, kit, TECH_LEF)
    if not os.path.isfile(path):
        raise Unjudged(f"no technology LEF at {path}")
    return path


def tcl_word(text):
    if re.search(r"[{}\\\s]", text):
        raise Unjudged(f"path {text!r} cannot be given to Tcl as it is")
    return text


def read(view, technology):
    """OpenROAD's log of reading one view, and the count of MACROs in it."""
    if not os.path.isfile(view):
        raise Unjudged(f"{view}: no such file")
    with open(view, encoding="utf-8", errors="replace") as handle:
        macros = len(MACRO.findall(handle.read()))
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "read.tcl")
        with open(script, "w", encoding="utf-8") as handle:
            handle.write(f"read_lef {tcl_word(technology)}\n")
            handle.write(f"read_lef {tcl_word(os.path.abspath(view))}\n")
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script]
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except FileNotFoundError as error:
            raise Unjudged(f"openroad cannot be started: {error}") from error
        except subprocess.TimeoutExpired as error:
            raise Unjudged(f"{view}: openroad took over {TIMEOUT_S} s") from error
    return done.returncode, done.stdout + done.stderr, macros


def judge(view, returncode, log, macros):
    """The faults of one view, from OpenROAD's exit status and log."""
    faults = []
    for line in log.splitlines():
        if TROUBLE.search(line):
            faults.append(line.strip())
    created = [match for match in CREATED.finditer(log) if os.path.basename(match["path"]) == os.path.basename(view)]
    if not created:
        faults.append("OpenROAD created no library cell from it")
    elif int(created[-1]["cells"]) != macros:
        faults.append(f"OpenROAD created {created[-1]['cells']} library cells from {macros} MACROs")
    if macros == 0:
        faults.append("the file holds no MACRO")
    if returncode != 0:
        faults.append(f"openroad exited with status {returncode}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("views", nargs="+", help="LEF files")
    args = parser.parse_args(argv)

    status = 0
    try:
        technology = tech_lef()
        for view in args.views:
            returncode, log, macros = read(view, technology)
            faults = judge(view, returncode, log, macros)
            if faults:
                status = 1
                print(f"FAIL {view}")
                for fault in faults:
                    print(f"  {fault}")
            else:
                print(f"pass {view}, read with no warning")
    except Unjudged as error:
        print(f"cannot judge: {error}")
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
