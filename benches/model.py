"""Envelope model at one corner: parameters from block runs, wake, agreement and records."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from carvest import chain, envelope, measure, ngspice  # noqa: E402

AGREE_DBM = -10


def main():
    env = ngspice.environment()
    folder = env["folder"]
    stages = chain.stage_nodes(Path(env["netlist"]).read_text())

    # regulator alone, at the corner's code
    codes, rails = chain.trim_search(env, folder)
    code = measure.pick_trim(codes, rails)
    print(f"code = {code}")
    params = envelope.regulator_fit(env, folder, code)

    # multiplier and limiter alone
    multiplier = envelope.multiplier_fit(envelope.multiplier_points(env, folder, stages,
                                                                    process=env["process"]),
                                         envelope.leak_points(env, folder),
                                         envelope.stage_count(stages))
    params.update(multiplier)
    params.update(envelope.limiter_fit(env, folder))
    envelope.write_params(params, folder)
    for key in envelope.MODEL_KEYS + ("law_rms_v", "rout_rms_pct"):
        print(f"{key} = {params[key]:.6g}")

    # model: agreement point, power sweep, wake and keyed pattern
    model = envelope.model_runs(env, params, folder, agree_dbm=AGREE_DBM)
    keyed = model["pattern"]
    figures = envelope.wake_figures(keyed["time"], keyed["v(vrail)"], keyed["v(pg)"],
                                    envelope.PATTERN_GAPS[0][0])
    envelope.write_records(model, folder)
    print(f"model_vmult = {model['vstore']:.5f}")
    print(f"model_rail = {model['rail']:.5f}")
    print(f"wake_rail_settled = {figures['rail_settled']:.5f}")
    for name in ("wake_rail_us", "wake_pg_us"):
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")

    # transistors at the same point, by the search of sense from its own start, so that both
    # benches give the chain one settled output there
    first, step = chain.chain_start(AGREE_DBM, envelope.LOAD, env["process"])
    made, settled = chain.settle(env, folder, AGREE_DBM, envelope.LOAD, code, first=first, step=step,
                                 final=False)
    print(f"vmult = {settled['vmult']:.5f}")
    print(f"rf_runs = {len(made)}")
    print(f"agree_pct = {envelope.agreement_pct(model['vstore'], settled['vmult']):.4g}")

    # multiplier alone into the drive row's load, where the limiter is off
    alone = [(envelope.ALONE_DBM, "")]
    if env["corner"] == "tt":
        alone.append((envelope.ALONE_TYPICAL_DBM, f"_m{-envelope.ALONE_TYPICAL_DBM}"))
    for pin_dbm, suffix in alone:
        model_alone = envelope.model_alone(env, params, folder, pin_dbm)
        made, settled = chain.settle_alone(env, folder, pin_dbm, envelope.DRIVE_LOAD,
                                           first=model_alone, wires=True, tag=f"alone{pin_dbm:+d}_",
                                           final=False)
        print(f"model_alone_vmult{suffix} = {model_alone:.5f}")
        print(f"alone_vmult{suffix} = {settled['vmult']:.5f}")
        print(f"alone_runs{suffix} = {len(made)}")
        print(f"alone_agree_pct{suffix} = {envelope.agreement_pct(model_alone, settled['vmult']):.4g}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
