"""Model bench: block runs, fits, the envelope model's gain and IIP3"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from wiltune.bench import Bench
from wiltune.envelope import (Run, code_slopes, coupling, coupling_conductance, fit_tank, linear_gain,
                              parameters, simulate, tone_products, two_tone_runs)
from wiltune.linearity import intercept, odd_fit, peak_volts, tone
from wiltune.spice import Session
from wiltune.trim import CODE_MAX, TARGET

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import ADMITTANCES, trimmed  # noqa: E402

# Tank fits span the passband around the carrier
TANK_SWEEP = "ac lin 21 2.39g 2.49g"

# DC sweeps and fit ranges (differential volts at the block's input)
DC_SWEEP = "dc vd -0.3 0.3 0.005"
GM_SPAN = 0.2
BUFFER_SPAN = 0.2
PAIR_SPAN = 0.2
FIT_ORDER = 5

TANK_VOLTAGE = ("(v(xrf.t1p)-v(xrf.t1n))", "(v(xrf.t2p)-v(xrf.t2n))")
PINS = "(v(inp)-v(inn))"
GATES = "(v(xrf.xgm.gp)-v(xrf.xgm.gn))"
OUTPUT = "(v(outp)-v(outn))"

# Model runs: a small tone for the gain, two tones 10 MHz apart for IIP3
SMALL_DBM = -70.0
LEVELS_DBM = (-50.0, -45.0, -40.0)
SPACING = 10e6
SETTLE_NS = 400.0
WINDOW_NS = 200.0


def one_point(session, expression):
    point = f"{TARGET:.9g}"
    session.run(f"ac lin 1 {point} {point}")
    return complex(session.vector(expression)[0])


def filter_runs(bench, session, search, result):
    """Tank admittances, coupling and code slopes on the trimmed filter."""
    settings = dict(bank=result.bank, vtune=result.vtune, bw=result.bw_range, cw=result.cw, code=result.code)
    pins = search.controls

    # Net conductance at the carrier against the code, through the search while it owns the settings
    conductance = {}
    for code in (0, result.code, min(result.code + 2, CODE_MAX)):
        for tank in (1, 2):
            value = search.admittance_at(result.bank, result.vtune, code, tank, TARGET)
            conductance[(tank, code)] = value.real

    # Tank admittances, the other tank shorted
    tanks = []
    for probe in (1, 2):
        pins.apply(session, probe=probe, mute=0, **settings)
        session.run(TANK_SWEEP)
        tanks.append((session.scale(), session.vector(ADMITTANCES[probe - 1])))

    # Transfer admittance: tank 1 driven alone, Y21 = -Y22 V2 / V1
    pins.apply(session, probe=4, mute=0, **settings)
    ratio = one_point(session, f"{TANK_VOLTAGE[1]}/{TANK_VOLTAGE[0]}")
    pins.apply(session, probe=2, mute=0, **settings)
    y22 = one_point(session, ADMITTANCES[1])
    y21 = -y22 * ratio

    # Whole filter: gain, pin-to-gate ratio and the muted output
    pins.apply(session, probe=0, mute=0, **settings)
    response = one_point(session, f"{OUTPUT}/{PINS}")
    gates = one_point(session, f"{GATES}/{PINS}")
    pins.apply(session, probe=0, mute=1, **settings)
    muted = one_point(session, f"{OUTPUT}/{PINS}")
    bench.progress(f"filter runs done, {session.sweeps} AC runs in all")
    return tanks, y21, response, gates, muted, conductance


def block_runs(bench, result):
    """Transconductor and follower gains, then DC sweeps of every block."""
    deck = bench.deck(["benches/model_blocks.inc"])
    with Session(deck, osdi=bench.osdi) as session:
        session.set(bank=result.bank, vtune=result.vtune, bw=result.bw_range, cw=result.cw, code=result.code)
        point = f"{TARGET:.9g}"
        session.run(f"ac lin 1 {point} {point}")
        gm_gate = complex(session.vector("(i(vgop)-i(vgon))/2")[0])
        buffer_gain = complex(session.vector("v(outp)-v(outn)")[0])
        session.run(DC_SWEEP)
        x = session.scale()
        sweeps = {
            "gm": session.vector("(i(vgop)-i(vgon))/2"),
            "buffer": session.vector("v(xbufd.sp)-v(xbufd.sn)"),
            "pair1": session.vector("(i(ek1n)-i(ek1p))/2"),
            "pair2": session.vector("(i(ek2n)-i(ek2p))/2"),
        }
    fits = {
        "gm": odd_fit(x, sweeps["gm"], GM_SPAN, FIT_ORDER),
        "buffer": odd_fit(x, sweeps["buffer"], BUFFER_SPAN, FIT_ORDER),
        "pair1": odd_fit(x, sweeps["pair1"], PAIR_SPAN, FIT_ORDER),
        "pair2": odd_fit(x, sweeps["pair2"], PAIR_SPAN, FIT_ORDER),
    }
    for name, fit in fits.items():
        bench.progress(f"{name} fit over +-{fit.span:g} V: a1 {fit.a1:.5g}, a3 {fit.a3:.5g}, "
                       f"residual {fit.residual:.2e}")
    return gm_gate, buffer_gain, fits


def extract(bench, trim=None):
    """Trim the filter, or take a trimmed session, run the blocks and return the model's parameters."""
    session, search, result = trim or trimmed(bench)
    try:
        tanks, y21, response, gates, muted, conductance = filter_runs(bench, session, search, result)
    finally:
        session.close()
    gm_gate, buffer_gain, fits = block_runs(bench, result)

    # Model parameters
    tank1 = fit_tank(*tanks[0], TARGET)
    tank2 = fit_tank(*tanks[1], TARGET)
    k = coupling(y21, tank1, tank2, TARGET)
    plus_two = min(result.code + 2, CODE_MAX)
    slopes = [code_slopes(result.code, conductance[(tank, 0)], conductance[(tank, result.code)],
                          conductance[(tank, plus_two)]) for tank in (1, 2)]
    params = parameters(
        carrier=TARGET,
        gm=gm_gate * gates,
        gm_c3=fits["gm"].c3 * abs(gates) ** 2,
        tank1=tank1,
        tank2=tank2,
        k=k,
        g12=coupling_conductance(y21),
        trim=result.code,
        slopes1=slopes[0],
        slopes2=slopes[1],
        pair_a3=(fits["pair1"].a3, fits["pair2"].a3),
        buffer_gain=buffer_gain,
        buffer_c3=fits["buffer"].c3,
        mute_gain=abs(muted / response),
    )
    for name, value in params.items():
        bench.progress(f"parameter {name} = {value:.6g}")
    return result, params, fits, response


def small_gain_db(bench, params, code, folder="model_small"):
    """Small-signal gain of the model at the carrier, in dB."""
    small = Run("small", ((0.0, peak_volts(SMALL_DBM)),), code)
    outputs = simulate(params, [small], SETTLE_NS, WINDOW_NS, bench.folder / folder, log=bench.progress)
    return 20.0 * math.log10(abs(tone(*outputs["small"], 0.0)) / peak_volts(SMALL_DBM))


def model_runs(bench, params, code, levels=LEVELS_DBM, folder="model_runs"):
    """Small-signal gain and two-tone intercept of the model."""
    small = Run("small", ((0.0, peak_volts(SMALL_DBM)),), code)
    runs = [small] + two_tone_runs(levels, SPACING, code)
    outputs = simulate(params, runs, SETTLE_NS, WINDOW_NS, bench.folder / folder, log=bench.progress)
    gain = abs(tone(*outputs["small"], 0.0)) / peak_volts(SMALL_DBM)
    products = [tone_products(*outputs[run.name], SPACING) for run in runs[1:]]
    found = intercept(levels, [p[0] for p in products], [p[1] for p in products], [p[2] for p in products])
    for level, fund, im3 in zip(found.levels_dbm, found.fundamental_dbm, found.im3_dbm):
        bench.progress(f"model, two tones at {level:.1f} dBm: output tone {fund:.2f} dBm, IM3 {im3:.2f} dBm")
    return gain, found


def main():
    bench = Bench("model")
    result, params, fits, response = extract(bench)
    gain, found = model_runs(bench, params, result.code)

    # Share of the pairs: the same runs with the tanks linear
    linear_tanks = dict(params, PAIR1_A3=0.0, PAIR2_A3=0.0)
    _, without_pairs = model_runs(bench, linear_tanks, result.code, folder="model_runs_linear_tanks")

    # Model and its agreement with the extracted transistors
    model_db = 20.0 * math.log10(gain)
    transistor_db = 20.0 * math.log10(abs(response))
    bench.figure("iip3_dbm", found.iip3_dbm)
    bench.figure("fund_slope", found.fundamental_slope)
    bench.figure("im3_slope", found.im3_slope)
    bench.figure("iip3_linear_tanks_dbm", without_pairs.iip3_dbm)
    bench.figure("gain_db", model_db)
    bench.figure("transistor_gain_db", transistor_db)
    bench.figure("gain_err_db", abs(model_db - transistor_db))
    bench.figure("linear_gain_db", 20.0 * math.log10(abs(linear_gain(params))))
    bench.figure("trim_code", result.code)

    # Parameters and fits
    bench.figure("f1_ghz", params["F1"] / 1e9)
    bench.figure("f2_ghz", params["F2"] / 1e9)
    bench.figure("q1", params["Q1"])
    bench.figure("q2", params["Q2"])
    bench.figure("coupling", params["K"])
    bench.figure("g12_us", params["G12"] * 1e6)
    bench.figure("gm_ms", abs(complex(params["GM_RE"], params["GM_IM"])) * 1e3)
    bench.figure("buffer_gain", abs(complex(params["AB_RE"], params["AB_IM"])))
    bench.figure("mute_db", 20.0 * math.log10(params["MUTE_GAIN"]))
    for name, fit in fits.items():
        bench.figure(f"{name}_c3", fit.c3)
        bench.figure(f"{name}_residual", fit.residual)


if __name__ == "__main__":
    main()
