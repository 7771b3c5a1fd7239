"""Names shared by the command line and the commands it runs."""

from pathlib import Path

SIGNOFF_CONFIGS = {
    "sky130": "signoff/dac2c_sky130.toml",
    "ihp-sg13g2": "signoff/dac2c_ihp.toml",
}


class CommandError(Exception):
    pass


def check_kit(kit):
    if kit not in SIGNOFF_CONFIGS:
        known = ", ".join(SIGNOFF_CONFIGS)
        raise CommandError(f"unknown kit {kit} (known kits: {known})")


def project_root(start=None):
    folder = Path(start or Path.cwd()).resolve()
    for candidate in (folder, *folder.parents):
        if (candidate / "pyproject.toml").is_file():
            return candidate
    raise CommandError(f"no pyproject.toml in {folder} or any folder above it")
