"""Edits of the regulation study's report cases, for the tests that read them."""

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def corner_block(text, corner):
    """The lines of one corner of a report, from its corner line to the next."""
    start = text.index(f"corner = {corner}\n")
    end = text.find("\ncorner = ", start + 1)
    return text[start:] if end < 0 else text[start:end + 1]


def in_corner(text, corner, old, new):
    block = corner_block(text, corner)
    return text.replace(block, replaced(block, old, new))
