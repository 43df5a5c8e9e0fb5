# ============================================================================
#  drift.py : loop bandwidth after a temperature move, trim held
# ============================================================================
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


import modelbench as mb
import sim

ENDS = (-40.0, 125.0)
END_NAMES = {-40.0: "cold", 125.0: "hot"}
PRE_SHARES = (0.40, 0.70)       # every code: the search's level and the gain count's upper one
SWEEP_SHARES = (0.55, 0.30, 0.20)   # and the picked bands, whose lock points move down when
                                    # warmed, with the window's lower end among them
DRIFT_TIME = 1.0e-3             # the move, in model time
DRIFT_STEP = 250e-12            # the model's step during it, a tenth of R C2
SEARCH_FULL, SEARCH_KEEP = mb.search_rule()   # the logic's target count and threshold
COUNT_STEP = 2.0 / SEARCH_FULL  # two counts of the search's window
END_SLOW = 0.80                 # ring guesses at another temperature, from the corner's table
END_FAST = 1.30


class End:
    """One temperature end at the corner's process and supply: its band table
    {(code, share): f}, pump table and gains at lock points {(code, n): (v, k, f_minus,
    f_plus, v_lock)}, the step centred on v. At the corner's own temperature it starts
    from the main measurement."""

    def __init__(self, c, temp, folder):
        self.temp = temp
        self.name = END_NAMES[temp]
        self.own = abs(temp - c["temp"]) < 1e-9
        self.c = dict(c, deck_temp=None if self.own else temp)
        self.folder = Path(folder) / f"at_{self.name}"
        self.table, self.gains = {}, {}
        self.trims, self.pump = None, None
        self.runs = 0

    def run_name(self, kind):
        self.runs += 1
        return f"{kind}{self.runs}"


# ==========================================================================
#  Figures (pure functions, tested in tests/test_drift.py)
# ==========================================================================

def band_points(table, code, vdd):
    """[(v, f)] of one code from a flat table {(code, share): f}."""
    return sorted((share * vdd, f) for (k, share), f in table.items() if k == code)


def nested(table):
    """{code: {share: f}} from a flat table, every code present."""
    out = {code: {} for code in range(16)}
    for (code, share), f in table.items():
        out[code][share] = f
    return out


def upper_guess(table, own, code):
    """Frequency guess at the gain count's upper level from the code's search level at this
    end, in the ratio that the corner's own table gives between the two."""
    lo, hi = PRE_SHARES
    if (code, hi) in table:
        return table[(code, hi)]
    if not own[(code, lo)] > 0 or not table[(code, lo)] > 0:
        raise mb.BenchError(f"code {code}: no frequency at the search's level")
    return table[(code, lo)] * own[(code, hi)] / own[(code, lo)]


def off_level(text):
    """The band of a model run that stopped on a band measured at one level and used away
    from it (its 'run offlevel' line), or None when the run printed no such line. A
    garbled line raises."""
    lines = [l for l in text.splitlines() if l.startswith("run offlevel")]
    if not lines:
        return None
    m = mb.LOG_LINE.match(lines[0])
    fields = dict(item.partition(":")[::2] for item in m.group(2).split()) if m else {}
    try:
        band = int(fields["band"])
    except (KeyError, ValueError):
        raise mb.BenchError(f"unreadable line {lines[0]!r}")
    if not 0 <= band <= 15:
        raise mb.BenchError(f"band {band} in {lines[0]!r}")
    return band


def linear_guess(table, code, share):
    """Frequency guess at a share from the code's two PRE_SHARES levels, linear in the
    share and never below half the lower one."""
    lo, hi = (table[(code, s)] for s in PRE_SHARES)
    f = lo + (share - PRE_SHARES[0]) * (hi - lo) / (PRE_SHARES[1] - PRE_SHARES[0])
    return max(f, 0.5 * lo)


def likely_picks(f_pre, n_list=None, near=COUNT_STEP, threshold=SEARCH_KEEP / SEARCH_FULL):
    """The bands the search picks for every N from the frequencies at the preset, and the
    band above where its frequency lies within near of the threshold (both as shares of
    the target): a count reads either integer next to its mean, so the logic may keep
    that bit too."""
    out = set()
    for n in n_list or mb.N_LIST:
        target = n * mb.F_REF
        code = mb.sar_band(f_pre, target, threshold)
        out.add(code)
        if code < 15 and f_pre[code + 1] < target * (threshold + near):
            out.add(code + 1)
    return out


def drift_failures(fields):
    """Failed checks of one drift run: no lock at the start, lock lost or a new
    calibration during the move, and the run's assertion count. An absent or garbled
    line raises."""
    count = fields.get("end", {}).get("assert_failures")
    if count is None or not math.isfinite(count) or count < 0 or count != int(count):
        raise mb.BenchError(f"no assertion count in the run's log ({count})")
    if fields.get("cold", {}).get("locked", 0) != 1:
        return int(count) + 1
    drift = fields.get("drift")
    if drift is None or not {"cycles", "lost_at", "recal_at"} <= set(drift):
        raise mb.BenchError("the run locked but printed no drift line")
    if not drift["cycles"] > 0:
        raise mb.BenchError(f"a drift of {drift['cycles']} cycles")
    return int(count) + (drift["lost_at"] >= 0) + (drift["recal_at"] >= 0)


def drift_rows(cases):
    """The rows from {case: {"bw": Hz or None, "pm": deg or None, "failures": count}}:
    least and greatest bandwidth and least margin over the cases that have them, and the
    failures summed, with one more for each case without a bandwidth."""
    if not cases:
        raise mb.BenchError("no drift cases")
    bw = {k: v["bw"] for k, v in cases.items() if v["bw"] is not None}
    pm = {k: v["pm"] for k, v in cases.items() if v["pm"] is not None}
    failures = 0
    for k, v in cases.items():
        n = v["failures"]
        if not isinstance(n, int) or n < 0:
            raise mb.BenchError(f"{k}: {n} is not a count of failures")
        failures += n + (v["bw"] is None)
    out = {"drift_failures": failures}
    if bw:
        out["bw_drift_min_mhz"] = mb.worst(bw, min)[1] * 1e-6
        out["bw_drift_max_mhz"] = mb.worst(bw, max)[1] * 1e-6
        out["pm_drift_min_deg"] = mb.worst(pm, min)[1]
    return out


# ==========================================================================
#  Measurements at one end
# ==========================================================================

def run_order(levels, parts):
    """levels [(code, share, f_guess)] split by guess into parts, slowest first, each
    part in rising share and then rising guess."""
    rest = sorted(levels, key=lambda x: x[2])
    size = math.ceil(len(rest) / parts)
    return [sorted(rest[k * size:(k + 1) * size], key=lambda x: (x[1], x[2]))
            for k in range(parts) if rest[k * size:(k + 1) * size]]


def ring_runs(end, levels, kind, slow, fast, pool):
    """levels [(code, share, f_guess)] not yet in the end's table, PARALLEL runs."""
    rest = [x for x in levels if (x[0], x[1]) not in end.table]
    if not rest:
        return
    end.folder.mkdir(parents=True, exist_ok=True)
    # A run climbs the control range once. A level reached by a fall of the control
    # settled too slowly at 0.20 VDD (ss, -40 C), and each such level took a run again.
    jobs = [pool.submit(mb.ring_levels, end.c, end.run_name(kind), part, end.folder, slow, fast,
                        mb.START, mb.SETTLE, True)
            for part in run_order(rest, mb.PARALLEL)]
    for j in jobs:
        end.table.update(j.result()[0])


def measure_pre(end, guess, pool):
    """Every code at the search's level, guessed from the corner's own table."""
    levels = [(code, PRE_SHARES[0], guess[(code, PRE_SHARES[0])]) for code in range(16)]
    ring_runs(end, levels, "ring_pre", END_SLOW, END_FAST, pool)


def measure_sweep(end, codes, own, pool):
    """The codes at the gain count's upper level and at SWEEP_SHARES; the gains at their
    lock points are measured on their own."""
    known = dict(end.table)
    for code in codes:
        known[(code, PRE_SHARES[1])] = upper_guess(end.table, own, code)
    levels = [(code, s, linear_guess(known, code, s)) for code in sorted(codes)
              for s in PRE_SHARES[1:] + SWEEP_SHARES]
    ring_runs(end, levels, "ring_sweep", END_SLOW, END_FAST, pool)


def lock_point(end, code, n, vdd):
    return mb.control_for(band_points(end.table, code, vdd), n * mb.F_REF)


def step_lock_point(v, f_minus, f_plus, target, step=None):
    """The control voltage for target from a gain step of 2 step across v (linear through
    its two frequencies), and whether it lies within the step."""
    step = mb.GAIN_STEP if step is None else step
    if not f_plus > f_minus:
        raise mb.BenchError(f"no gain across the step at {v:.4f} V")
    at = v - step + 2 * step * (target - f_minus) / (f_plus - f_minus)
    return at, abs(at - v) <= step


def measure_gains(end, wanted, vdd):
    """Gains at the lock points of wanted [(code, n)] not yet measured, the point taken
    from the band's levels and measured again where the step shows the lock point outside
    it; a code that does not reach N x f_ref at this end is left out."""
    points = []
    for code, n in sorted(set(wanted)):
        if (code, n) in end.gains:
            continue
        v = lock_point(end, code, n, vdd)
        if v is not None:
            points.append((code, n, v))
    end.folder.mkdir(parents=True, exist_ok=True)
    for attempt in range(2):
        if not points:
            return
        # lock_points_run keys its results by the first field: the index here
        runs = [(i, code, v, n * mb.F_REF) for i, (code, n, v) in enumerate(points)]
        out = mb.lock_points_run(end.c, end.run_name("lock"), runs, end.folder, mb.START, False)[0]
        again = []
        for i, (code, n, v) in enumerate(points):
            k, f_minus, f_plus = out[i]
            at, inside = step_lock_point(v, f_minus, f_plus, n * mb.F_REF)
            end.gains[(code, n)] = (v, k, f_minus, f_plus, at)
            if not inside and attempt == 0:
                again.append((code, n, at))
        points = again


def own_end(end, extra):
    """The corner's own measurement as this end's tables."""
    end.table = {(code, s): f for code, row in extra["table"].items() for s, f in row.items()}
    end.trims, end.pump = extra["trims"], extra["pump"]
    for n, lk in extra["lock"].items():
        for code, v, f_minus, f_plus in extra["steps"]:
            if code == lk["band"] and abs(v - lk["v"]) < 1e-9:
                end.gains[(code, n)] = (v, lk["kvco"], f_minus, f_plus, v)
    if not end.gains:
        raise mb.BenchError("no gain at the corner's own lock points")


def end_params(end, base, vdd):
    """The model's parameters at this end: base with its band and pump tables replaced."""
    params = dict(base)
    steps = [(code, v, f_minus, f_plus) for (code, n), (v, k, f_minus, f_plus, _) in end.gains.items()]
    mb.table_params(params, nested(end.table), steps, vdd)
    mb.pump_params(params, end.trims, end.pump)
    return params


def table_only(params):
    return {k: v for k, v in params.items()
            if k.startswith(("vco_nv_", "vco_v_", "vco_f_", "cp_trim_", "cp_v_", "cp_up_", "cp_dn_"))
            or k in ("cp_nt", "cp_nv")}


# ==========================================================================
#  The check
# ==========================================================================

def loop_at(end, code, n, trim, base):
    """The loop (modelbench's dict) in band code at N at this end with trim held, or None
    when the band does not reach N x f_ref here."""
    if (code, n) not in end.gains:
        return None
    _, k, _, _, v = end.gains[(code, n)]
    icp = mb.pump_at({"trims": end.trims, "pump": end.pump}, trim, v)
    return {"icp": icp, "kvco": k, "n": n, "r": base["r_lpf"], "c1": base["c1_lpf"],
            "c2": base["c2_lpf"], "pole": base["vco_pole_hz"], "delay": base["vco_delay"],
            "t_div": base["t_div"]}


def model_case(binary, folder, params_file, table_file, n, name):
    """One drift run: its fields, or {"offlevel": {"band": code}} for a run that stopped on
    a band measured at one level only."""
    log = Path(folder) / f"{name}.log"
    command = [binary, f"+model_params={params_file}", f"+model_drift={table_file}",
               f"+n={n}", f"+n_next={mb.N_CHANGE[n]}", f"+lock_cycles={mb.LOCK_CYCLES_MAX}",
               f"+locked_cycles={mb.LOCKED_CYCLES}", f"+drift_time={DRIFT_TIME:.6e}",
               f"+drift_step={DRIFT_STEP:.6e}"]
    try:
        text = mb.run_cmd(command, log, folder)
    except mb.BenchError:
        band = off_level(log.read_text()) if log.exists() else None
        if band is None:
            raise
        return {"offlevel": {"band": band}}, log
    return mb.parse_run_log(text), log


def check(c, folder, base, extra, binary):
    """Both directions between the temperature ends at every N: the logic calibrates the
    model at one end, the tables then move to the other over DRIFT_TIME. Returns the rows'
    figures and the cases."""
    vdd = c["vdd"]
    folder = Path(folder) / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    ends = {t: End(c, t, folder) for t in ENDS}
    own_table = {(code, s): f for code, row in extra["table"].items() for s, f in row.items()}
    others = [e for e in ends.values() if not e.own]
    for e in ends.values():
        if e.own:
            own_end(e, extra)
    mb.note("drift: the band and pump tables at " + " and ".join(f"{e.temp:g} C" for e in others)
            + f" at the corner's process and supply, under {folder}")

    with ThreadPoolExecutor(mb.PARALLEL) as pool:
        for e in others:
            measure_pre(e, own_table, pool)
        pumps = {e.temp: pool.submit(mb.pump_table, e.c, e.folder) for e in others}
        for t, job in pumps.items():
            ends[t].trims, ends[t].pump = job.result()

        # the bands the search picks at each end, swept at both
        codes = set()
        for e in ends.values():
            codes |= likely_picks({code: e.table[(code, 0.40)] for code in range(16)})
        for e in ends.values():
            measure_sweep(e, codes, own_table, pool)

        # the model runs, again once with the bands the logic picked against the prediction
        cases = {}
        for attempt in range(2):
            files = {}
            for t, e in ends.items():
                p = end_params(e, base, vdd)
                files[t] = (folder / f"{e.name}.params", folder / f"{e.name}.table")
                mb.write_params(files[t][0], p, [f"generated by benches/drift.py at corner {c['name']}, "
                                                 f"{e.temp:g} C"])
                mb.write_params(files[t][1], table_only(p), [f"band and pump tables at {e.temp:g} C, "
                                                             f"corner {c['name']}"])
            todo = [(a, b, n) for a in ENDS for b in ENDS if a != b for n in mb.N_LIST
                    if (a, b, n) not in cases]
            jobs = {k: pool.submit(model_case, binary, folder, files[k[0]][0], files[k[1]][1], k[2],
                                   f"{END_NAMES[k[0]]}_to_{END_NAMES[k[1]]}_n{k[2]}") for k in todo}
            for k, j in jobs.items():
                cases[k] = j.result()
            unswept, stopped = set(), []
            for (a, b, n), (fields, log) in cases.items():
                if "offlevel" in fields:
                    unswept.add(fields["offlevel"]["band"])
                    stopped.append(log.name)
                    continue
                cold = fields.get("cold", {})
                if cold.get("locked", 0) == 1 and (int(cold["band"]), SWEEP_SHARES[0]) not in ends[a].table:
                    unswept.add(int(cold["band"]))
            if not unswept:
                break
            if attempt == 1:
                raise mb.BenchError(f"drift: bands {sorted(unswept)} used again outside the sweep"
                                    + (f" (runs {', '.join(stopped)} stopped on a band measured at "
                                       f"one level)" if stopped else ""))
            mb.note(f"drift: the logic used bands {sorted(unswept)}"
                    + (f" (runs {', '.join(stopped)} stopped on a band measured at one level)" if stopped else "")
                    + "; swept and run again")
            for e in ends.values():
                measure_sweep(e, unswept, own_table, pool)
            cases = {k: v for k, v in cases.items() if "offlevel" not in v[0]
                     and int(v[0].get("cold", {}).get("band", -1)) not in unswept}

        # gains where the logic's bands lock at either end
        wanted = {t: [] for t in ENDS}
        for (a, b, n), (fields, log) in cases.items():
            cold = fields.get("cold", {})
            if cold.get("locked", 0) == 1:
                wanted[a].append((int(cold["band"]), n))
                wanted[b].append((int(cold["band"]), n))
        for t, e in ends.items():
            measure_gains(e, wanted[t], vdd)

    figures = {}
    for (a, b, n), (fields, log) in sorted(cases.items()):
        key = f"{END_NAMES[a]}_{END_NAMES[b]}_n{n}"
        fails = drift_failures(fields)
        cold = fields.get("cold", {})
        bw = pm = None
        if cold.get("locked", 0) == 1:
            band, trim = int(cold["band"]), int(cold["trim"])
            before, after = loop_at(ends[a], band, n, trim, base), loop_at(ends[b], band, n, trim, base)
            if before is not None:
                sim.emit(f"drift_{key}_bw_cal_mhz", mb.unity_gain(before)[0] * 1e-6)
                sim.emit(f"drift_{key}_kvco_cal_ghz_per_v", before["kvco"] * 1e-9)
                sim.emit(f"drift_{key}_icp_cal_ua", before["icp"] * 1e6)
            if after is not None:
                bw, pm = mb.unity_gain(after)
                sim.emit(f"drift_{key}_bw_mhz", bw * 1e-6)
                sim.emit(f"drift_{key}_pm_deg", pm)
                sim.emit(f"drift_{key}_kvco_ghz_per_v", after["kvco"] * 1e-9)
                sim.emit(f"drift_{key}_icp_ua", after["icp"] * 1e6)
                sim.emit(f"drift_{key}_vctrl_v", ends[b].gains[(band, n)][4])
            else:
                mb.note(f"drift {key}: band {band} does not reach {n * mb.F_REF / 1e9:g} GHz at "
                        f"{b:g} C")
            sim.emit(f"drift_{key}_band", band, "{:d}")
            sim.emit(f"drift_{key}_trim", trim, "{:d}")
        else:
            mb.note(f"drift {key}: the cold start at {a:g} C did not lock ({log})")
        sim.emit(f"drift_{key}_failures", fails, "{:d}")
        figures[key] = {"bw": bw, "pm": pm, "failures": fails}
    return drift_rows(figures)

