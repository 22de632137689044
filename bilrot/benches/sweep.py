"""Model over every trim and phase code"""

import csv

from bilrot import model, sim, trim


def main():
    conditions = sim.Conditions.from_environment()

    # Fit at the corner, and at the trim's 27 C and 1.8 V for the pick
    params, trim_params = model.fit_with_trim(conditions)
    pick, position = model.model_trim(conditions, trim_params)

    # Run all 16 by 32 codes in one deck
    trim_codes = list(range(trim.TRIM_CODES))
    found = model.model_sweeps(conditions, "sweep", params, list(range(32)), trim_codes, conditions.vdd)
    rows = []
    for trim_code in trim_codes:
        rms, spread, _, _ = sim.figures(found[trim_code])
        rows.append({"corner": conditions.corner, "trim_code": trim_code, "rms_error_deg": f"{rms:.4f}",
                     "gain_spread_db": f"{spread:.4f}", "picked": int(trim_code == pick)})
        print(f"trim code {trim_code:2d}: rms error {rms:.4f} deg, gain spread {spread:.4f} dB"
              + ("  (picked)" if trim_code == pick else ""), flush=True)

    # Write the table for the datasheet
    with open(conditions.folder / "sweep.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    best = min(rows, key=lambda row: float(row["rms_error_deg"]))
    print(f"trim_position = {position:.3f}")
    print(f"trim_code = {pick}")
    print(f"rms_error_deg = {rows[pick]['rms_error_deg']}")
    print(f"best_trim_code = {best['trim_code']}")
    print(f"best_rms_error_deg = {best['rms_error_deg']}")


if __name__ == "__main__":
    main()
