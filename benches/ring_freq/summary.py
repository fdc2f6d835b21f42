import csv
import sys

ROWS = {"main": ("ring_main_freq", "ring_main_current"), "aux": ("ring_aux_freq", "ring_aux_current")}
CORNERS = ("tt", "ss_cold", "ff_hot")
ABSOLUTE_RATIO = (80 + 273.15) / (20 + 273.15)


def read(path):
    values = {}
    with open(path, newline="") as file:
        for number, record in enumerate(csv.DictReader(file), start=2):
            try:
                corner, temp = record["where"].split(" temp=")
                values[record["row"], corner, int(temp)] = float(record["value"])
            except (KeyError, TypeError, ValueError, AttributeError):
                sys.exit(f"summary: cannot read line {number} of {path}")
    return values


def main(extracted_csv, schematic_csv):
    views = {"extracted": read(extracted_csv), "schematic": read(schematic_csv)}
    print("| ring | corner | netlist | MHz at 20 C | MHz at 80 C | kHz/C | f80/f20 | uA at 20 C | uA at 80 C |")
    print("|---|---|---|---|---|---|---|---|---|")
    for ring, (freq, current) in ROWS.items():
        for corner in CORNERS:
            for view, values in views.items():
                try:
                    f20, f80 = values[freq, corner, 20], values[freq, corner, 80]
                    i20, i80 = values[current, corner, 20], values[current, corner, 80]
                except KeyError as missing:
                    sys.exit(f"summary: no value for {missing} in the {view} run")
                slope = (f80 - f20) * 1000 / 60
                print(f"| {ring} | {corner} | {view} | {f20:.1f} | {f80:.1f} | {slope:.0f} | "
                      f"{f80 / f20:.3f} | {i20:.1f} | {i80:.1f} |")
    print(f"\nA ring whose frequency is proportional to absolute temperature has f80/f20 = {ABSOLUTE_RATIO:.3f}.")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: summary.py EXTRACTED_VALUES_CSV SCHEMATIC_VALUES_CSV")
    main(*sys.argv[1:])
