"""Reference layout of fs_cla2 (lab 6): the shared drawer forge/dynamic.py:cla, one per input count."""
from forge.dynamic import cla as build  # noqa: F401
