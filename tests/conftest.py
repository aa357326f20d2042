"""Shared helpers of the tests: the project's root and a batch ngspice run in its own folder."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_ngspice(deck: str, folder: Path) -> str:
    """Run one deck in batch with one thread; return its output. Any ngspice error fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env,
                          timeout=300)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "error" in text.lower():
        pytest.fail(f"ngspice failed in {folder}:\n{text[-3000:]}")
    return text


def figures(text: str) -> dict[str, list[float]]:
    """The 'name = number' lines a bench prints, every value under its name."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            name, value = parts[0].strip(), parts[1].strip()
            try:
                found.setdefault(name, []).append(float(value))
            except ValueError:
                continue
    return found
