#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fake_model_tb.py  stand-in for the model harness in bench tests
# ------------------------------------------------------------------------------

import os
import sys

DESIGN = (503, 274, 149, 81, 44, 24, 13, 7, 4, 2, 1, 1)
# half codes of -0.8, 0 and +0.8 V
CODES = (-911, 1, 913)

plusargs = dict(argument[1:].split("=", 1) for argument in sys.argv[1:]
                if argument.startswith("+") and "=" in argument)
mode = os.environ.get("FAKE_MODEL", "")

if not os.path.isfile(plusargs.get("params", "")):
    print("fatal: +params names no file", file=sys.stderr)
    sys.exit(1)
if plusargs.get("case") != "levels" or len(plusargs.get("levels", "").split(",")) != len(CODES):
    print("fatal: expected +case=levels and three levels", file=sys.stderr)
    sys.exit(1)
if mode == "crash":
    sys.exit(3)

print("- model harness, levels case")
for index, weight in enumerate(DESIGN):
    value = "51x" if mode == "garbled" and index == 4 else weight * 1024 + index
    print(f"weight_{index} = {value}")
for index, code in enumerate(CODES):
    if mode == "drop" and index == 2:
        continue
    print(f"code_{index} = {code}")
