"""Reference layout of the N-flip-flop (lab 4): the shared drawer forge/dynamic.py:flip_flop (the lab 3
block, then the full latch); cell.yaml says which device each finger gates, so both cells share one drawing."""
from forge.dynamic import flip_flop as build  # noqa: F401
