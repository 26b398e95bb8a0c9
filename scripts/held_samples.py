#!/usr/bin/env python3
"""Print the held samples of a transient raw file and plot the held output."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crest_hold.measure import MeasureError  # noqa: E402
from crest_hold.post import Record  # noqa: E402
from crest_hold.rawfile import RawFileError, read  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--after", type=float, default=0.0)
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--plot")
    args = parser.parse_args()

    try:
        record = Record(read(args.raw))
        holds = record.holds(args.after)[:args.samples]
        if len(holds) < args.samples:
            raise MeasureError(f"found {len(holds)} held samples after {args.after:g} s, need {args.samples}")
        inputs = record.inputs(holds)
    except (RawFileError, MeasureError) as error:
        sys.exit(f"held_samples: {error}")

    print(f"{'time_us':>9} {'path':>4} {'input_mV':>10} {'held_mV':>10} {'error_mV':>9}")
    for hold, source in zip(holds, inputs):
        print(f"{hold.end * 1e6:9.3f} {hold.path:>4} {source * 1e3:10.3f} {hold.held * 1e3:10.3f} "
              f"{(hold.held - source) * 1e3:9.3f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        start, stop = holds[0].start - 0.5e-6, holds[-1].stop + 0.2e-6
        window = (record.t >= start) & (record.t <= stop)
        figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
        axis.plot(record.t[window] * 1e6, record.differential("outp", "outn")[window], lw=0.8,
                  label="outp - outn")
        axis.plot(record.t[window] * 1e6, record.differential("inp_src", "inn_src")[window], lw=0.6,
                  ls="--", label="input source")
        for path, marker in (("a", "o"), ("b", "s")):
            chosen = [(hold.end * 1e6, hold.held) for hold in holds if hold.path == path]
            axis.plot(*zip(*chosen), marker, ms=4, ls="none", label=f"held, path {path.upper()}")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("differential (V)")
        axis.legend(fontsize=7, loc="lower left")
        axis.grid(alpha=0.3)
        figure.tight_layout()
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(args.plot)
        print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
