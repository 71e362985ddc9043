# ----------------------------------------------------------------------
# lock_fit.py  Lock edges of the lock_fit decks by bisection
# ----------------------------------------------------------------------
# Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
#   python3 ../../../benches/sizing/lock_fit.py --steps 10
#   python3 ../../../benches/sizing/lock_fit.py --deck lock_fit_ss.spice --vtune 0 --forms 1 --steps 6

import argparse
import math
import re
import subprocess
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
DECK = "lock_fit_tt.spice"
FORMS = {1: "series", 2: "lsec"}
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")

BRACKET = 4e9
CENTRE_SPAN = 0.5e9
CENTRE_STEPS = 8
# A quenched core can pass the deck's frequency and phase tests on the
# feed-through of the input, so a locked run must also keep this share of
# the free-running swing.
HOLD_SHARE = 0.5


class LockFitError(Exception):
    pass


# ----------------------------------------------------------------------
# Lock judgement
# ----------------------------------------------------------------------

def figure(values, name, deck):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        fin = values.get("fin_ghz")
        where = f"run at fin {fin:.6f} GHz" if fin is not None and math.isfinite(fin) else "run"
        raise LockFitError(f"{deck}: {where} prints no figure {name}")
    return value


def holds_swing(values, free_swing_v, deck):
    if free_swing_v is None or not math.isfinite(free_swing_v) or free_swing_v <= 0:
        raise LockFitError(f"{deck}: free-running swing {free_swing_v} V is not a positive figure")
    return figure(values, "swing_i_v", deck) >= HOLD_SHARE * free_swing_v


def judge(values, free_swing_v, deck):
    flag = figure(values, "locked", deck) == 1.0
    held = holds_swing(values, free_swing_v, deck)
    return flag and held


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# one ngspice run, printed name = number lines
def run(args, form, fin=None):
    cmd = ["ngspice", "-D", f"lock_form={form}"]
    if fin is not None:
        cmd += ["-D", f"lock_fin={fin:.7e}"]
    if args.vtune is not None:
        cmd += ["-D", f"lock_vtune={args.vtune:g}"]
    if args.vrf is not None:
        cmd += ["-D", f"lock_vrf={args.vrf:g}"]
    cmd += ["-b", str(BENCHES / args.deck)]
    start = time.monotonic()
    done = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.monotonic() - start
    if done.returncode != 0:
        tail = " | ".join(done.stderr.strip().splitlines()[-3:])
        raise LockFitError(f"{args.deck}: ngspice exited with {done.returncode}: {tail}")
    tag = FORMS[form]
    values = {}
    for line in done.stdout.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1).startswith(tag + "_"):
            values[m.group(1)[len(tag) + 1:]] = float(m.group(2))
    values["wall_s"] = wall
    return values


# run line, with the flag and the swing condition behind the verdict
def report(args, form, fin, v, free_swing_v):
    ok = judge(v, free_swing_v, args.deck)
    held = holds_swing(v, free_swing_v, args.deck)
    print(f"{FORMS[form]:7s} fin {fin / 1e9:10.6f} GHz  locked {int(ok)}  "
          f"flag {int(v['locked'])}  "
          f"swing {v['swing_i_v']:9.3e} V  free {free_swing_v:9.3e} V  "
          f"swing >= {HOLD_SHARE:g} free {int(held)}  "
          f"ferr {v.get('ferr_ppm', float('nan')):9.1f} ppm  "
          f"dphase {v.get('dphase_deg', float('nan')):7.2f} deg  "
          f"growth {v.get('step_growth_deg', float('nan')):6.2f} deg  "
          f"{v['wall_s']:5.1f} s", flush=True)
    return ok


def locked(args, form, fin, free_swing_v, log):
    v = run(args, form, fin)
    ok = report(args, form, fin, v, free_swing_v)
    log.append((fin, ok, v))
    return ok, v


# fixed-count bisection from a locked inner point towards an unlocked outer one
def edge(args, form, inner, outer, free_swing_v, log):
    if locked(args, form, outer, free_swing_v, log)[0]:
        outer = inner + 2 * (outer - inner)
        if locked(args, form, outer, free_swing_v, log)[0]:
            return outer, None
    for step in range(args.steps):
        mid = 0.5 * (inner + outer)
        if locked(args, form, mid, free_swing_v, log)[0]:
            inner = mid
        else:
            outer = mid
        print(f"{FORMS[form]:7s} step {step + 1}: locked {inner / 1e9:.4f}, unlocked {outer / 1e9:.4f} GHz",
              flush=True)
    return inner, outer


# run count, runs refused on the swing alone, and wall time
def summary(tag, log):
    print(f"{tag}_runs = {len(log)}")
    print(f"{tag}_refused = {sum(1 for _, ok, v in log if not ok and v['locked'] == 1.0)}")
    print(f"{tag}_wall_per_run_s = {sum(v['wall_s'] for _, _, v in log) / len(log):.3g}")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Lock edges of both match forms")
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--forms", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--deck", default=DECK, help="deck in benches/sizing")
    parser.add_argument("--vtune", type=float, default=None, help="VTUNE in V, else the deck's 0.6 V")
    parser.add_argument("--vrf", type=float, default=None, help="source amplitude in V, else 0.6325 V (0 dBm)")
    args = parser.parse_args()
    if not (BENCHES / args.deck).is_file():
        parser.error(f"{args.deck}: no such deck in benches/sizing")

    for form in args.forms:
        tag = FORMS[form]
        log = []

        # AC, free-running f0 and the transient at 4 f0
        full = run(args, form)
        for name in sorted(full):
            print(f"{tag}_{name} = {full[name]:.6g}")
        free_swing = figure(full, "free_swing_i_v", args.deck)
        f4 = 1e9 * figure(full, "fin_ghz", args.deck)
        full_ok = report(args, form, f4, full, free_swing)
        log.append((f4, full_ok, full))

        # Search a locked centre on the sign of the frequency error, because
        # the lock range need not hold 4 f0 under strong injection.
        centre = f4
        if not full_ok:
            ferr = figure(full, "ferr_ppm", args.deck)
            lo, hi = (f4, f4 + CENTRE_SPAN) if ferr > 0 else (f4 - CENTRE_SPAN, f4)
            centre = None
            for _ in range(CENTRE_STEPS):
                mid = 0.5 * (lo + hi)
                ok, v = locked(args, form, mid, free_swing, log)
                if ok:
                    centre = mid
                    break
                lo, hi = (mid, hi) if figure(v, "ferr_ppm", args.deck) > 0 else (lo, mid)
            if centre is None:
                print(f"{tag}_centre_found = 0")
                summary(tag, log)
                continue

        # lower and upper edges
        low, low_out = edge(args, form, centre, centre - BRACKET, free_swing, log)
        high, high_out = edge(args, form, centre, centre + BRACKET, free_swing, log)
        print(f"{tag}_four_f0_ghz = {f4 / 1e9:.6g}")
        print(f"{tag}_centre_ghz = {centre / 1e9:.6g}")
        print(f"{tag}_lock_low_ghz = {low / 1e9:.6g}")
        print(f"{tag}_unlock_low_ghz = {low_out / 1e9 if low_out else float('nan'):.6g}")
        print(f"{tag}_lock_high_ghz = {high / 1e9:.6g}")
        print(f"{tag}_unlock_high_ghz = {high_out / 1e9 if high_out else float('nan'):.6g}")
        print(f"{tag}_half_width_low_ghz = {(f4 - low) / 1e9:.6g}")
        print(f"{tag}_half_width_high_ghz = {(high - f4) / 1e9:.6g}")
        print(f"{tag}_width_ghz = {(high - low) / 1e9:.6g}")
        print(f"{tag}_mid_ghz = {0.5 * (high + low) / 1e9:.6g}")
        summary(tag, log)


if __name__ == "__main__":
    main()
