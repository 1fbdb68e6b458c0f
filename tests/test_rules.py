#!/usr/bin/env python3
"""Tests of layout/check_rules.py on the cases of tests/cases/rule_cases.py."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.join(os.path.dirname(HERE), "layout", "check_rules.py")
CASES = os.path.join(HERE, "cases", "rule_cases.py")

EXIT_CODES = {"pass": 0, "fail": 1, "error": 2}


def run(*arguments):
    result = subprocess.run([sys.executable, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    return int(match.group(1)) if match else None


def judge(case, code, output):
    expect = case["expect"]
    if code != EXIT_CODES[expect]:
        return f"exit {code}, expected {EXIT_CODES[expect]} ({expect})"
    if expect == "error":
        if case["message"] and case["message"] not in output:
            return f"message lacks '{case['message']}'"
        if "ERROR:" not in output:
            return "no ERROR line"
        return None
    for name in ("lu_b_violations", "wide_space_violations"):
        value = figure(output, name)
        if value is None:
            return f"no {name} figure"
        if value != case[name]:
            return f"{name} = {value}, expected {case[name]}"
    if expect == "pass" and "PASS" not in output.splitlines()[-1]:
        return "last line is not PASS"
    return None


def main():
    folder = tempfile.mkdtemp(prefix="rule-cases-")
    passed = failed = 0
    try:
        code, output = run(CASES, folder)
        if code != 0:
            print(f"FAIL drawing the cases: {output.strip()}")
            print("0 passed, 1 failed")
            return 1
        with open(os.path.join(folder, "cases.json")) as stream:
            cases = json.load(stream)

        # files that cannot be read
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as stream:
            stream.write(bytes((7 * k + 3) % 256 for k in range(4096)))
        with open(cases[0]["gds"], "rb") as source:
            data = source.read()
        truncated = os.path.join(folder, "truncated.gds")
        with open(truncated, "wb") as stream:
            stream.write(data[: len(data) // 2])
        no_end = os.path.join(folder, "no_endlib.gds")
        with open(no_end, "wb") as stream:
            stream.write(data[:-4])
        for name, path, note in [
            ("missing_file", os.path.join(folder, "absent.gds"), "no such file"),
            ("garbled_file", garbled, "4 kB of bytes that are no GDS"),
            ("truncated_file", truncated, f"first half of {os.path.basename(cases[0]['gds'])}"),
            ("no_endlib_file", no_end, f"{os.path.basename(cases[0]['gds'])} without its last record"),
        ]:
            cases.append({"name": name, "gds": path, "expect": "error", "message": None, "note": note})

        # the kit's own cells, which IHP ships clean
        kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref")
        for name, library, cell in [("kit_dfrbp_1", "sg13g2_stdcell", "sg13g2_dfrbp_1"),
                                    ("kit_io_pad_vdd", "sg13g2_io", "sg13g2_IOPadVdd")]:
            path = os.path.join(kit, library, "gds", library + ".gds")
            cases.append({"name": name, "gds": path, "top": cell,
                          "expect": "pass", "lu_b_violations": 0, "wide_space_violations": 0,
                          "note": f"{cell} from the kit's {library}.gds"})

        for case in cases:
            top = ["--top", case["top"]] if "top" in case else []
            code, output = run(CHECK, case["gds"], *top)
            problem = judge(case, code, output)
            if problem is None:
                passed += 1
                print(f"ok    {case['name']}: {case['expect']}, {case['note']}")
            else:
                failed += 1
                print(f"MISS  {case['name']}: {problem}, {case['note']}")
                for line in output.strip().splitlines():
                    print(f"        {line}")
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
