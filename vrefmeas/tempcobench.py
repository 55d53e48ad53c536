"""Tempco bench: the whole macro from EN at five temperatures, one ngspice each, all at once."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import modelbench, tempco
from .post import TEMPERATURES
from .waveform import MeasureError

# Record of each run, three whole cycles past READY
STOP_US = 31


def run(corner):
    """Settled VREF at each temperature, in volts."""
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        runs = [pool.submit(modelbench.macro, corner, f"temp_{celsius:g}", temperature=celsius, stop_us=STOP_US)
                for celsius in TEMPERATURES]
        return [result.result()["vref_mv"] / 1e3 for result in runs]


def main(argv=None):
    if argv:
        print(f"Error: the tempco bench takes no arguments, got {argv}")
        return 1
    try:
        corner = modelbench.Corner()
        voltages = run(corner)
        figures = {f"vref_{index}_mv": volts * 1e3 for index, volts in enumerate(voltages)}
        figures["tc_ppm"] = tempco.box_ppm(TEMPERATURES, voltages)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
