"""The madpas command."""

import argparse
import shutil
import subprocess
import sys

from madpas import render
from madpas.model import command
from madpas.project import SIGNOFF_CONFIGS, CommandError, check_kit, project_root


def run_signoff(args):
    check_kit(args.kit)
    root = project_root()
    config = SIGNOFF_CONFIGS[args.kit]
    if not (root / config).is_file():
        raise CommandError(f"configuration {config} not found in {root}")
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CommandError("signoff is not on PATH, so nothing was signed off")

    process = subprocess.Popen([signoff, "run", config], cwd=root)
    try:
        status = process.wait()
    except KeyboardInterrupt:
        status = process.wait()

    # A signal death is reported the way a shell does, never as a pass.
    if status < 0:
        return 128 - status
    return status


def run_render(args):
    check_kit(args.kit)
    status = render.main(args.kit)
    return 0 if status is None else int(status)


def run_model(args):
    return command.main(args)


def build_parser():
    parser = argparse.ArgumentParser(prog="madpas")
    commands = parser.add_subparsers(dest="command", required=True)

    signoff = commands.add_parser("signoff", help="run signoff on the cell of one kit")
    signoff.add_argument("--kit", required=True)
    signoff.set_defaults(handler=run_signoff)

    render = commands.add_parser("render", help="write the schematic and layout parameters of one kit")
    render.add_argument("--kit", required=True)
    render.set_defaults(handler=run_render)

    model = commands.add_parser("model", help="run the behavioural loop of requantiser and DAC")
    model.add_argument("--bits", help="DAC resolution N")
    model.add_argument("--delta", help="capacitor mismatch as a fraction (0.001 is 0.1 %%)")
    model.add_argument("--osr", help="oversampling ratio")
    model.add_argument("--shaping", help="mismatch shaping order")
    model.add_argument("--seed", help="seed of the swap schedule")
    model.add_argument("--words", help="record length in words")
    model.add_argument("--coupling", help="coupling between the top plates as Cc/C")
    model.add_argument("--map", metavar="FILE", help="share map measured on a cell, in place of --delta and --coupling")
    model.add_argument("--json", metavar="FILE", help="write the figures and arguments as JSON")
    model.add_argument("--plot", metavar="FILE.png", help="write the output spectrum with the band edge")
    model.set_defaults(handler=run_model)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.handler(args)
    except CommandError as error:
        print(f"madpas {args.command}: {error}", file=sys.stderr)
        return 2
