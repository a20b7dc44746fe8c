import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
from spice import FULL_SCALE, OSR, ota1_power, read_totals  # noqa: E402
from tone import LEVELS  # noqa: E402

BOLTZMANN = 1.380649e-23
SIGNAL_RMS = FULL_SCALE * 10 ** (-3 / 20) / math.sqrt(2)
UNIT_CAPACITANCE = 200e-15
SAMPLING_CAPACITANCE = 7 * UNIT_CAPACITANCE
SECOND_SAMPLING_CAPACITANCE = 32e-15
FILTER_CAPACITANCE = 0.1e-12
QUANTIZER_GAIN = 2


def budget(wide, band, kelvin):
    kt = BOLTZMANN * kelvin
    thermal, flicker = ota1_power(wide, band)
    step = 2 * FULL_SCALE / (LEVELS - 1)

    # shaped noise keeps less than 1/OSR
    first_order = math.pi ** 2 / (3 * OSR ** 3)
    second_order = math.pi ** 4 / (5 * OSR ** 5)
    return {
        "quantization": step ** 2 / 12 * second_order,
        "sampling_ktc": 4 * kt / SAMPLING_CAPACITANCE / OSR,
        "second_ktc": QUANTIZER_GAIN ** 2 * 4 * kt / SECOND_SAMPLING_CAPACITANCE * first_order,
        "ota1_thermal": thermal,
        "ota1_flicker": flicker,
        "ladder": QUANTIZER_GAIN ** 2 * 2 * kt / FILTER_CAPACITANCE * second_order,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    terms = budget(read_totals(folder / "noise_wide.txt"), read_totals(folder / "noise_band.txt"), kelvin)
    for name, power in terms.items():
        print(f"{name}_uv = {1e6 * math.sqrt(power):.2f}")
    total = sum(terms.values())
    print(f"total_uv = {1e6 * math.sqrt(total):.2f}")
    print(f"predicted_sndr_db = {20 * math.log10(SIGNAL_RMS / math.sqrt(total)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"noise budget: {error}")
