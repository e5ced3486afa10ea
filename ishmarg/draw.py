"""One mismatch draw's figure"""

import argparse
import sys
from pathlib import Path

from ishmarg.inputs import read_input
from ishmarg.margin import MarginError, read_figures

# signoff numbers the samples of a seed from seed * 10000 + 1
SAMPLES_PER_SEED = 10000


class DrawError(Exception):
    """A draw that gives no figure."""


def sample_number(seed):
    """The number of the first sample that a seed draws."""
    if seed < 0:
        raise DrawError(f"seed {seed} is negative")
    return seed * SAMPLES_PER_SEED + 1


def draw_figure(bench_folder, figure, seed):
    """Return the figure printed by the run of the seed's first sample in bench_folder."""
    number = sample_number(seed)
    runs = sorted(Path(bench_folder).glob(f"*_sample_{number}"))
    if len(runs) != 1:
        raise DrawError(f"{bench_folder} holds {len(runs)} runs of sample {number}, not one")
    text = read_input(runs[0] / "run.log", "run log", DrawError)
    try:
        return read_figures(text, [figure], runs[0].name)[figure]
    except MarginError as error:
        raise DrawError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder")
    parser.add_argument("figure")
    parser.add_argument("--seed", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        value = draw_figure(arguments.bench_folder, arguments.figure, arguments.seed)
    except DrawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.figure} = {value:.3f} (seed {arguments.seed}, sample {sample_number(arguments.seed)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
