import sys
import time

from .post import main

# The model and tempco benches are commands of their own, not readers of one deck's waveforms
COMMANDS = {"model": "modelbench", "tempco": "tempcobench"}

if sys.argv[1:2] and sys.argv[1] in COMMANDS:
    from importlib import import_module

    # Record the bench's wall time for the time table
    start = time.monotonic()
    status = import_module(f".{COMMANDS[sys.argv[1]]}", __package__).main(sys.argv[2:])
    print(f"bench time: {time.monotonic() - start:.1f} s of wall", file=sys.stderr)
    sys.exit(status)

sys.exit(main())
