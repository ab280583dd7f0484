import argparse
import sys

from model.equations import access_ns, error_pct
from model.runner import Bench, RunError
from model.stages import model_stages, transistor_access

STAGES = ("wordline_ns", "replica_ns", "inverter_ns", "sense_ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Read access time: stage model against the access deck")
    parser.add_argument("--deck", default="benches/access.sp")
    parser.add_argument("--expectations", default="benches/stim/access.json")
    args = parser.parse_args(argv)
    try:
        bench = Bench.from_environment()
        figures = model_stages(bench)
        figures["model_access_ns"] = access_ns({name: figures[name] for name in STAGES})
        for name, value in figures.items():
            print(f"{name} = {value:.4f}", flush=True)
        transistor = transistor_access(bench, args.deck, args.expectations)["transistor_access_ns"]
    except (RunError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print(f"transistor_access_ns = {transistor:.4f}")
    print(f"access_error_pct = {error_pct(figures['model_access_ns'], transistor):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
