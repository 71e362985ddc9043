# ----------------------------------------------------------------------
# lock_fit.py  Lock edges of lock_fit_tt.spice by bisection
# ----------------------------------------------------------------------
# Run in build/sizing/run with the kit's .spiceinit and PDK=ihp-sg13g2:
#   python3 ../../../benches/sizing/lock_fit.py --steps 10

import argparse
import re
import subprocess
import time
from pathlib import Path

DECK = Path(__file__).resolve().parent / "lock_fit_tt.spice"
FORMS = {1: "series", 2: "lsec"}
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")

BRACKET = 4e9
CENTRE_SPAN = 0.5e9
CENTRE_STEPS = 8


# one ngspice run, printed name = number lines
def run(form, fin=None):
    cmd = ["ngspice", "-D", f"lock_form={form}"]
    if fin is not None:
        cmd += ["-D", f"lock_fin={fin:.7e}"]
    cmd += ["-b", str(DECK)]
    start = time.monotonic()
    out = subprocess.run(cmd, capture_output=True, text=True, check=True).stdout
    wall = time.monotonic() - start
    tag = FORMS[form]
    values = {}
    for line in out.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1).startswith(tag + "_"):
            values[m.group(1)[len(tag) + 1:]] = float(m.group(2))
    values["wall_s"] = wall
    return values


def locked(form, fin, log):
    v = run(form, fin)
    ok = v.get("locked", 0.0) == 1.0
    print(f"{FORMS[form]:7s} fin {fin / 1e9:9.4f} GHz  locked {int(ok)}  "
          f"ferr {v.get('ferr_ppm', float('nan')):9.1f} ppm  "
          f"dphase {v.get('dphase_deg', float('nan')):7.2f} deg  "
          f"growth {v.get('step_growth_deg', float('nan')):6.2f} deg  "
          f"swing {v.get('swing_i_v', float('nan')):.3f} V  {v['wall_s']:5.1f} s", flush=True)
    log.append((fin, ok, v))
    return ok, v


# fixed-count bisection from a locked inner point towards an unlocked outer one
def edge(form, inner, outer, steps, log):
    if locked(form, outer, log)[0]:
        outer = inner + 2 * (outer - inner)
        if locked(form, outer, log)[0]:
            return outer, None
    for step in range(steps):
        mid = 0.5 * (inner + outer)
        if locked(form, mid, log)[0]:
            inner = mid
        else:
            outer = mid
        print(f"{FORMS[form]:7s} step {step + 1}: locked {inner / 1e9:.4f}, unlocked {outer / 1e9:.4f} GHz",
              flush=True)
    return inner, outer


def main():
    parser = argparse.ArgumentParser(description="Lock edges of both match forms")
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--forms", type=int, nargs="+", default=[1, 2])
    args = parser.parse_args()

    for form in args.forms:
        tag = FORMS[form]
        log = []

        # AC, free-running f0 and the transient at 4 f0
        full = run(form)
        for name in sorted(full):
            print(f"{tag}_{name} = {full[name]:.6g}")
        f4 = 1e9 * full["fin_ghz"]
        log.append((f4, full["locked"] == 1.0, full))

        # Search a locked centre on the sign of the frequency error, because
        # the lock range need not hold 4 f0 under strong injection.
        centre = f4
        if full["locked"] != 1.0:
            lo, hi = (f4, f4 + CENTRE_SPAN) if full["ferr_ppm"] > 0 else (f4 - CENTRE_SPAN, f4)
            centre = None
            for _ in range(CENTRE_STEPS):
                mid = 0.5 * (lo + hi)
                ok, v = locked(form, mid, log)
                if ok:
                    centre = mid
                    break
                lo, hi = (mid, hi) if v.get("ferr_ppm", 0.0) > 0 else (lo, mid)
            if centre is None:
                print(f"{tag}_centre_found = 0")
                continue

        # lower and upper edges
        low, low_out = edge(form, centre, centre - BRACKET, args.steps, log)
        high, high_out = edge(form, centre, centre + BRACKET, args.steps, log)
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
        print(f"{tag}_runs = {len(log)}")
        print(f"{tag}_wall_per_run_s = {sum(v['wall_s'] for _, _, v in log) / len(log):.3g}")


if __name__ == "__main__":
    main()
