"""Model header for development decks run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical__cap_typical", 27, 1.8),
    "ss": ("ss", "high", "high", "high__cap_high", 105, 1.71),
    "ff": ("ff", "low", "low", "low__cap_low", -40, 1.89),
}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    fet, res, cap, rescap, temp, vdd = CORNERS[corner]
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    print(f"* {corner} development header")
    for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                 "process_mc_factor=1", "mismatch_factor=1"):
        print(f".param {name}")
    for part in (f"continuous/parameters_fet_{fet}.spice",
                 f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
                 f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"):
        print(f".include {base}/{part}")
    print(f".temp {temp}")
    print(f".param vdd={vdd}")


main()
