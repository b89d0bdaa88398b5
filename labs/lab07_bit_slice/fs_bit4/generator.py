"""Reference layout of fs_bit4 (lab 7): the shared drawer forge/dynamic.py:bit_slice, one per bit position."""
from forge.dynamic import bit_slice as build  # noqa: F401
