"""Writes the PWL code patterns of the named benches into a folder."""

import importlib
import sys
from pathlib import Path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m madpas.benches.patterns FOLDER BENCH [BENCH ...]")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:]:
        try:
            module = importlib.import_module(f"madpas.benches.{name}")
        except ModuleNotFoundError:
            raise SystemExit(f"no bench module madpas/benches/{name}.py") from None
        if not hasattr(module, "write_pattern"):
            raise SystemExit(f"madpas/benches/{name}.py has no write_pattern(folder)")
        for path in module.write_pattern(folder):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
