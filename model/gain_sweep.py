"""Peak SNDR of the model against OTA gain, every other parameter from one parameter set."""

import argparse
import sys

from model import behaviour


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak SNDR of the Whasel model from 55 to 80 dB of OTA gain.")
    parser.add_argument("params", help="parameter set, JSON")
    parser.add_argument("--seed", type=int, default=1, help="thermal noise seed")
    args = parser.parse_args(argv)
    params = behaviour.load_params(args.params)
    for gain_db in range(55, 85, 5):
        result = behaviour.figures({**params, "ota_gain_db": float(gain_db)}, seed=args.seed)
        print(f"gain {gain_db} dB: peak SNDR {result['peak_sndr_db']:.2f} dB, zero {result['ntf_zero_hz']:.0f} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
