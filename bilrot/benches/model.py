"""Model against the transistors"""

from bilrot import measure, model, sim


def main():
    conditions = sim.Conditions.from_environment()

    # Fit the model to the blocks at the corner, and at the trim's 27 C and 1.8 V where they differ
    params, trim_params = model.fit_with_trim(conditions)
    for key, value in params.items():
        print(f"parameter {key} = {value:.6g}", flush=True)

    # Trim each die by the same procedure
    model_pick, _ = model.model_trim(conditions, trim_params)
    transistor_pick = sim.trim_die(conditions)

    # Sweep the 32 codes on both
    codes = list(range(32))
    found = model.model_sweeps(conditions, "model", params, codes, [model_pick], conditions.vdd)[model_pick]
    model_rms, model_spread, model_phases, model_gains = sim.figures(found)
    found = sim.ac_sweeps(conditions, "transistors", codes, [transistor_pick], conditions.vdd)[transistor_pick]
    transistor_rms, transistor_spread, transistor_phases, transistor_gains = sim.figures(found)

    # Compare the errors code by code
    model_errors = measure.phase_errors(model_phases)
    transistor_errors = measure.phase_errors(transistor_phases)
    for code in codes:
        print(f"code {code:2d}: error {model_errors[code]:7.3f} deg in the model, "
              f"{transistor_errors[code]:7.3f} deg on transistors", flush=True)
    print(f"model_trim_code = {model_pick}")
    print(f"transistor_trim_code = {transistor_pick}")
    print(f"gain_spread_db = {model_spread:.4f}")
    print(f"transistor_gain_spread_db = {transistor_spread:.4f}")
    print(f"rms_error_deg = {model_rms:.4f}")
    print(f"transistor_rms_error_deg = {transistor_rms:.4f}")
    print(f"agreement_deg = {abs(model_rms - transistor_rms):.4f}")


if __name__ == "__main__":
    main()
