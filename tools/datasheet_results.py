import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("scamp", "ota_fc", "cmfb_sc", "cap_array")
BEGIN = "<!-- results: written by tools/datasheet_results.py -->"
END = "<!-- end of results -->"
# the view behind each configuration's rows
VIEW = {"scamp": "stage, core extracted", "ota_fc": "ota_fc extracted",
        "cmfb_sc": "cmfb_sc extracted", "cap_array": "cap_array extracted"}
# benches whose rows come from another view than their configuration's
BENCH_VIEW = {"model": "model", "tg_ron": "tg schematic", "ota_model": "ota_fc extracted",
              "ota_margin": "ota_fc extracted"}


class ResultError(Exception):
    pass


def read_rows(config_path):
    """[(name, bench, min, max, unit, stretch)] of every [[spec]] row of a
    configuration and the files it includes, in order."""
    try:
        with open(config_path, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ResultError(f"cannot read {config_path}: {e}") from None
    rows = []
    inc = cfg.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        rows += read_rows(path)
    for s in cfg.get("spec", []):
        if "name" not in s or "figure" not in s:
            raise ResultError(f"{config_path}: a [[spec]] row without name or figure")
        rows.append((s["name"], s["figure"].split(".")[0], s.get("min"), s.get("max"),
                     s.get("unit", ""), bool(s.get("stretch", False))))
    return rows


def read_values(csv_path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    out = {}
    try:
        with open(csv_path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultError(f"{csv_path}: expected the columns row, where, value")
            for i, r in enumerate(reader, 2):
                try:
                    v = float(r["value"])
                except (TypeError, ValueError):
                    raise ResultError(f"{csv_path}:{i}: value '{r['value']}' is not a number") from None
                if not math.isfinite(v) or not r["where"]:
                    raise ResultError(f"{csv_path}:{i}: garbled line")
                out.setdefault(r["row"], {}).setdefault(r["where"].split()[0], []).append(v)
    except OSError as e:
        raise ResultError(f"cannot read {csv_path}: {e.strerror or e}") from None
    return out


def worst(values, lo, hi):
    """The worst of values against a row with min lo and max hi: the one
    nearest its limit (the largest for a max, the smallest for a min)."""
    if not values:
        raise ResultError("no value to pick from")
    if hi is not None and lo is None:
        return max(values)
    if lo is not None and hi is None:
        return min(values)
    if lo is not None and hi is not None:
        return min(values, key=lambda v: min(hi - v, v - lo))
    return max(values, key=abs)


def fmt(v):
    if abs(v) < 1e3:
        return f"{v:.3g}"
    return f"{v:.0f}" if abs(v) < 1e4 else f"{v / 1e3:.3g}k"


def limit_text(lo, hi, unit):
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)} {unit}"
    return f"{'>=' if lo is not None else '<='} {fmt(lo if lo is not None else hi)} {unit}"


def table(run, configs=CONFIGS, corners=CORNERS):
    lines = ["| row | limit | " + " | ".join(corners) + " | worst | view |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for cfg in configs:
        values = read_values(os.path.join(run, cfg, "spec", "values.csv"))
        for name, bench, lo, hi, unit, stretch in read_rows(f"signoff/{cfg}.toml"):
            per = {c: worst(vs, lo, hi) for c, vs in values.get(name, {}).items()}
            cells = [fmt(per[c]) if c in per else "" for c in corners]
            if per:
                v = worst(list(per.values()), lo, hi)
                c = next(c for c, x in per.items() if x == v)
                met = (lo is None or v >= lo) and (hi is None or v <= hi)
                state = f"{fmt(v)} ({c}){'' if met else ', not met'}"
            else:
                state = "not measured"
            view = BENCH_VIEW.get(bench, VIEW[cfg])
            label = f"{name} (stretch)" if stretch else name
            lines.append(f"| {label} | {limit_text(lo, hi, unit)} | " + " | ".join(cells) + f" | {state} | {view} |")
    return lines


def write(doc, lines, label):
    try:
        with open(doc) as f:
            text = f.read()
    except OSError as e:
        raise ResultError(f"cannot read {doc}: {e.strerror or e}") from None
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultError(f"{doc}: expected one '{BEGIN}' line and, after it, one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    body = "\n".join([BEGIN, "", label, ""] + lines + ["", END])
    with open(doc, "w") as f:
        f.write(head + body + tail)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tools/datasheet_results.py",
                                 description="The datasheet's table of results per corner, from the "
                                             "values.csv of one sign-off run of each configuration, "
                                             "written between the datasheet's two marker lines.")
    ap.add_argument("--run", default="build/signoff", help="signoff's folder with one run of each configuration")
    ap.add_argument("--doc", default="doc/datasheet.md", help="the datasheet (default doc/datasheet.md)")
    ap.add_argument("--label", required=True, help="the sentence that names the run")
    a = ap.parse_args(argv)
    try:
        write(a.doc, table(a.run), a.label)
    except ResultError as e:
        print(f"datasheet_results: {e}", file=sys.stderr)
        return 1
    print(f"datasheet_results: wrote the results of {a.run} into {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
