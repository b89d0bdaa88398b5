#!/usr/bin/env python3
"""Grade a student's GDS for lab 7, cell fs_bit0 (counter bit slice, bit 0): python checker.py STUDENT.gds [--json]."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from forge.grading import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(HERE))
