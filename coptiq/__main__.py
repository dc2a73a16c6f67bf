import argparse
import sys

from coptiq.encoder import latency

parser = argparse.ArgumentParser(prog="python3 -m coptiq")
parser.add_argument("what", choices=["spice-params"], help="spice-params: .param lines that the benches include")
arguments = parser.parse_args()

if arguments.what == "spice-params":
    sys.stdout.write(f".param encoder_latency={latency()}\n")
