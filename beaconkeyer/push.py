"""Post step of the push bench."""

from beaconkeyer import measure

# the key rises at 5 ns; the carrier is read once start-up and bias have settled
WINDOW = (50e-9, 95e-9)
SUPPLIES = (("1v08", "low"), ("1v20", "nominal"), ("1v32", "high"))


def measure_push():
    folder = measure.run_dir()
    carriers = {}
    for label, name in SUPPLIES:
        columns = measure.read_columns(folder / f"push_{label}.txt")
        differential = measure.column(columns, "v(outp)") - measure.column(columns, "v(outn)")
        carriers[name] = measure.frequency(columns["time"], differential, *WINDOW)

    spread = measure.worst(carriers.values(), "max") - measure.worst(carriers.values(), "min")
    for name in ("low", "nominal", "high"):
        measure.emit(f"f_{name}_mhz", 1e-6 * carriers[name])
    measure.emit("push_pct", 100 * spread / carriers["nominal"])


if __name__ == "__main__":
    measure.main_guard(measure_push)
