#!/usr/bin/env python3
"""The rendered datasheet of one tubias design: tables and plots, from the build tree.

    report.py DESIGN_DIR BUILD_DIR [PAPER_TEXT]

Reads CACE's verdicts (BUILD_DIR/cace_<form>/verdicts.tsv), tubias's check table
(BUILD_DIR/check_<form>.tsv), the layout's results (BUILD_DIR/layout/*.res, when the
layout has run), and the characterisation (BUILD_DIR/char: Monte Carlo runs, loop-gain and
rejection curves; BUILD_DIR/<corner>/*.res over temperature). Writes DESIGN_DIR/docs/
datasheet.md and its PNG plots. The ASV-generator paper's figures (its Tables 2, 3, 6, 7) are
read from its text in shared/refs, not typed in here.
"""
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS_PROCESS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [0, 27, 80]
EXTREMES = ["ss_0_low", "tt_27_nom", "ff_80_high"]
MC_COLS = ["iload_c", "iload_u", "iota_c", "iota_u", "vos_c", "vos_u", "gain_c", "gain_u",
           "gbw_c", "gbw_u", "pm_c", "pm_u", "slew_c", "slew_u"]
# quantity of the Monte Carlo table: (our column stem, paper row label, display, unit)
MC_ROWS = [
    ("iload", None, "load current per unit inverter", "nA"),
    ("iota", "Itot [nA]", "OTA supply current (paper: Itot)", "nA"),
    ("vos", "Vo f f [mV]", "output offset, unity gain (paper: Voff)", "mV"),
    ("gain", "Avd [dB]", "DC gain", "dB"),
    ("gbw", "GBW [kHz]", "GBW", "kHz"),
    ("pm", "mφ [deg]", "phase margin", "deg"),
    ("slew", "SRavg [V/ms]", "slew rate, 100 mV step, 10 to 90 %", "V/ms"),
]


def read_res(path):
    out = {}
    if os.path.isfile(path):
        for line in open(path, encoding="utf-8"):
            w = line.split()
            if len(w) >= 2:
                try:
                    out[w[0]] = float(w[1])
                except ValueError:
                    out[w[0]] = math.nan
    return out


def read_tsv(path):
    if not os.path.isfile(path):
        return None
    lines = [line.rstrip("\n").split("\t") for line in open(path, encoding="utf-8") if line.strip()]
    head = lines[0]
    return [dict(zip(head, cells)) for cells in lines[1:]]


def fmt(v, digits=3):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "—"
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 100:
        return f"{v:.0f}"
    if a >= 10:
        return f"{v:.1f}"
    return f"{v:.{digits}g}"


NUM = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def limit_ends(limit):
    """The figures a limit is held at, as a check table (or the physical table) writes it:
    "≥30", "≤0.015" and "0" or "1 (match)" (an exact count) one, "±15" two (-15 and 15), the
    specification's supply "0.90 ±10%" its two ends; "info" and anything else none."""
    t = (limit or "").replace(" ", "")
    m = re.fullmatch(rf"[≥≤]({NUM})", t)
    if m:
        return [float(m.group(1))]
    m = re.fullmatch(rf"±({NUM})", t)
    if m:
        return [-float(m.group(1)), float(m.group(1))]
    m = re.fullmatch(rf"({NUM})±({NUM})%", t)
    if m:
        nom, pc = float(m.group(1)), float(m.group(2))
        return [nom * (1 - pc / 100), nom * (1 + pc / 100)]
    m = re.match(rf"({NUM})(?:\(|$)", t)
    if m:
        return [float(m.group(1))]
    return []


def fmt_against(v, limit, digits=3):
    """A figure printed beside its limit: as fmt prints it, unless that text, read back, lies on
    the other side of an end of the limit than the figure does, or on the end when the figure
    does not; then with one significant digit more at a time until it does not (at 17 the text
    reads back as the figure itself). A failing 15.01 against ±15 prints 15.01, not 15.0;
    29.99 against ≥30 not 30.0; 12.345 against ±15 still 12.3."""
    s = fmt(v, digits)
    if v is None or not math.isfinite(v):
        return s
    ends = limit_ends(limit)

    def side(x, e):
        return (x > e) - (x < e)

    def reads_so(t):
        return all(side(float(t), e) == side(v, e) for e in ends)

    if reads_so(s):
        return s
    # the significant digits of the text fmt gave: start past them
    n = len(s.split("e")[0].lstrip("-").replace(".", "").lstrip("0")) or 1
    for d in range(n + 1, 18):
        s = f"{v:.{d}g}"
        if reads_so(s):
            return s
    return s


#---- the paper's tables, from its text ----
def paper_tables(path):
    """Table number -> {row label: (mean, std)} for Tables 2, 3, 6, 7."""
    out = {}
    # a missing text or table is an error, never a datasheet without the paper's columns
    if not path or not os.path.isfile(path):
        sys.exit(f"report.py: the ASV-generator paper's text is missing: {path}")
    text = open(path, encoding="utf-8").read()
    for n in (2, 3, 6, 7):
        m = re.search(rf"\nTable {n}\. .*?\nMean Std Dev\n(.*?)(?=\nTable |\n\d\. |\Z)", text, re.S)
        if not m:
            sys.exit(f"report.py: no Table {n} (Mean, Std Dev) in the ASV-generator paper's text {path}")
        rows = {}
        for line in m.group(1).splitlines():
            mm = re.match(r"^(.*\])\s+(\S+)\s+(\S+)\s*$", line.strip())
            if mm:
                num = lambda s: float(s.replace("−", "-"))
                rows[mm.group(1)] = (num(mm.group(2)), num(mm.group(3)))
        out[n] = rows
    return out


#---- Monte Carlo ----
def mc_runs(char, kind):
    rows = []
    d = os.path.join(char, "tt_27_nom")
    if not os.path.isdir(d):
        return None
    for f in sorted(os.listdir(d)):
        if re.match(rf"mc_{kind}_\d+\.res\.runs$", f):
            for line in open(os.path.join(d, f), encoding="utf-8"):
                w = line.split()
                if len(w) == len(MC_COLS) + 1:
                    rows.append([float(x) for x in w[1:]])
    if not rows:
        return None
    a = np.array(rows)
    a[a >= 1e98] = np.nan
    return {c: a[:, i] for i, c in enumerate(MC_COLS)}


def stats(x):
    x = x[~np.isnan(x)]
    if len(x) < 2:
        return (math.nan, math.nan, math.nan, len(x))
    mu, sd = float(np.mean(x)), float(np.std(x, ddof=1))
    return (mu, sd, sd / abs(mu) if mu != 0 else math.nan, len(x))


def mc_table(data, paper_unc, paper_ctl, title):
    out = [f"### {title}", ""]
    n = len(data["iload_c"])
    out.append(f"{n} runs. µ mean, σ standard deviation, σ/µ relative spread. "
               "Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).")
    out.append("")
    out.append("| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ "
               "| paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ "
               "| ratio paper | ratio tubias |")
    out.append("|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|")
    for stem, label, disp, unit in MC_ROWS:
        u = stats(data[stem + "_u"])
        c = stats(data[stem + "_c"])
        pu = paper_unc.get(label) if label else None
        pc = paper_ctl.get(label) if label else None
        if stem == "vos":
            rt = u[1] / c[1] if c[1] else math.nan
            rp = pu[1] / pc[1] if pu and pc and pc[1] else None
        else:
            rt = u[2] / c[2] if c[2] else math.nan
            rp = (pu[1] / abs(pu[0])) / (pc[1] / abs(pc[0])) if pu and pc and pu[0] and pc[0] and pc[1] else None
        miss = ""
        if stem == "slew" and u[3] < n:
            miss = f" (measured in the first {u[3]} unc. and {c[3]} ctl. runs)"
        elif u[3] < n or c[3] < n:
            miss = f" ({n - u[3]} unc., {n - c[3]} ctl. runs without a value)"
        out.append("| " + " | ".join([
            disp + miss, unit,
            fmt(pu[0]) if pu else "—", fmt(pu[1]) if pu else "—",
            fmt(u[0]), fmt(u[1]), f"{100 * u[2]:.2g} %" if not math.isnan(u[2]) and stem != "vos" else "—",
            fmt(pc[0]) if pc else "—", fmt(pc[1]) if pc else "—",
            fmt(c[0]), fmt(c[1]), f"{100 * c[2]:.2g} %" if not math.isnan(c[2]) and stem != "vos" else "—",
            fmt(rp) if rp is not None else "—", fmt(rt)]) + " |")
    out.append("")
    return out


def histograms(mc, name, out):
    made = []
    for stem, label, unit in (("iload", "load current per unit inverter", "nA"), ("gbw", "OTA GBW", "kHz")):
        fig, axes = plt.subplots(1, 2, figsize=(10, 3.6))
        for ax, kind in zip(axes, ("process", "mismatch")):
            d = mc.get(kind)
            if d is None:
                ax.set_visible(False)
                continue
            both = np.concatenate([d[stem + "_u"], d[stem + "_c"]])
            both = both[~np.isnan(both)]
            bins = np.linspace(both.min(), both.max(), 41) if len(both) else 10
            for suf, lab, col in (("_u", "uncontrolled (fixed rails)", "tab:red"), ("_c", "controlled (tubias)", "tab:blue")):
                x = d[stem + suf]
                x = x[~np.isnan(x)]
                ax.hist(x, bins=bins, alpha=0.6, color=col, label=f"{lab}: σ/µ {100 * np.std(x, ddof=1) / np.mean(x):.2g} %")
            ax.set_title(f"{kind}-only Monte Carlo, {len(d[stem + '_c'])} runs")
            ax.set_xlabel(f"{label} [{unit}]")
            ax.set_ylabel("runs")
            ax.legend(fontsize=8)
        fig.suptitle(f"{name}: {label}")
        fig.tight_layout()
        f = f"hist_{stem}.png"
        fig.savefig(os.path.join(out, f), dpi=90)
        plt.close(fig)
        made.append(f)
    return made


#---- curves ----
def read_wave(path, ncols):
    if not os.path.isfile(path):
        return None
    a = np.loadtxt(path)
    return [a[:, 0]] + [a[:, 2 * i + 1] for i in range(ncols)]


def bode(char, name, out):
    fig, axes = plt.subplots(2, 2, figsize=(11, 6), sharex=True)
    any_ = False
    for j, (loop, title) in enumerate((("p", "VDDctrl loop"), ("n", "VSSctrl loop"))):
        for corner in EXTREMES:
            w = read_wave(os.path.join(char, corner, f"lg_wave.res_{loop}.wave"), 2)
            if w is None:
                continue
            any_ = True
            f, mag, ph = w
            res = read_res(os.path.join(char, corner, "lg_wave.res"))
            lab = f"{corner}: PM {fmt(res.get('pm_' + loop))}°, fc {fmt(res.get('fc_' + loop))} kHz"
            axes[0, j].semilogx(f, mag, label=lab)
            axes[1, j].semilogx(f, ph, label=corner)
        axes[0, j].axhline(0, color="grey", lw=0.5)
        axes[1, j].axhline(-180, color="grey", lw=0.5)
        axes[0, j].set_title(title)
        axes[0, j].set_ylabel("|T| [dB]")
        axes[1, j].set_ylabel("phase of T [deg]")
        axes[1, j].set_xlabel("frequency [Hz]")
        axes[0, j].legend(fontsize=7)
    fig.suptitle(f"{name}: loop gain by Tian's double injection, at the extreme corners")
    fig.tight_layout()
    if not any_:
        plt.close(fig)
        return None
    fig.savefig(os.path.join(out, "bode.png"), dpi=90)
    plt.close(fig)
    return "bode.png"


def rejection(char, name, out):
    fig, ax = plt.subplots(figsize=(8, 4.2))
    any_ = False
    for corner in EXTREMES:
        w = read_wave(os.path.join(char, corner, "psrr_wave.res.wave"), 3)
        if w is None:
            continue
        any_ = True
        f, rd, rs, ro = w
        line, = ax.semilogx(f, rd, label=f"VDDctrl, {corner}")
        ax.semilogx(f, rs, ls="--", color=line.get_color(), label=f"VSSctrl, {corner}")
    ax.axhline(0, color="grey", lw=0.5)
    ax.axvline(1e5, color="grey", lw=0.5, ls=":")
    ax.set_xlabel("frequency [Hz]")
    ax.set_ylabel("rejection of the global rail [dB]")
    ax.set_title(f"{name}: rejection of the global rail against frequency")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    if not any_:
        plt.close(fig)
        return None
    fig.savefig(os.path.join(out, "rejection.png"), dpi=90)
    plt.close(fig)
    return "rejection.png"


def over_temperature(build, p, name, out):
    made = []
    k = int(float(p.get("ota_k", 1)))
    specs = (("iload", "load current per unit inverter [nA]",
              [("op", "iload_mean", 1.0, "controlled: mean of the loads", "-")],
              [("ota_fixed", "iota", 1.0 / (5 * k), "uncontrolled: OTA current per unit cell", "--")]),
             ("gbw", "OTA GBW [kHz]",
              [("ota", "gbw", 1.0, "controlled", "-")],
              [("ota_fixed", "gbw", 1.0, "uncontrolled (fixed rails)", "--")]))
    for stem, ylabel, ctl, unc in specs:
        fig, ax = plt.subplots(figsize=(8, 4.2))
        any_ = False
        for pr in CORNERS_PROCESS:
            color = None
            for bench, key, scale, lab, ls in ctl + unc:
                ys = [read_res(os.path.join(build, "char", f"{pr}_{t}_nom", f"{bench}.res")).get(key, math.nan) * scale for t in TEMPS]
                if all(math.isnan(y) for y in ys):
                    continue
                any_ = True
                line, = ax.plot(TEMPS, ys, ls=ls, marker="o", color=color, label=f"{pr}, {lab}")
                color = line.get_color()
        if not any_:
            plt.close(fig)
            continue
        ax.set_yscale("log")
        ax.set_xlabel("temperature [°C]")
        ax.set_ylabel(ylabel)
        ax.set_title(f"{name}: {ylabel.split(' [')[0]} against temperature, each process corner, 1.80 V")
        ax.legend(fontsize=6, ncol=2)
        fig.tight_layout()
        f = f"temp_{stem}.png"
        fig.savefig(os.path.join(out, f), dpi=90)
        plt.close(fig)
        made.append(f)
    return made


#---- the spec table: CACE beside tubias (datasheet/agree.tcl wrote it) ----
def spec_table(build, form):
    rows = read_tsv(os.path.join(build, f"cace_{form}", "agree.tsv"))
    if not rows:
        return [f"CACE has not run the {form} form beside tubias's check for this design (make datasheet).", ""], []
    out = ["| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |",
           "|---|---|---|--:|--:|---|---|---|"]
    disagree = []
    for r in rows:
        agree = r["agree"]
        if agree == "NO":
            disagree.append(r["row"])
            agree = "**NO**"
        cace = r["cace"] if r["cace"] != "FAIL" else "**FAIL**"
        tub = r["tubias"] if not r["tubias"].startswith("FAIL") else f"**{r['tubias']}**"
        out.append(f"| {r['row']} | {r['specification']} | {r['limit']} | {r['cace_min']} | {r['cace_max']} | {cace} | {tub} | {agree} |")
    out.append("")
    return out, disagree


#---- every corner: tubias's check of the full form (make check-full) ----
def full_table(build, source="", tag="", form="full"):
    name = f"check_{source + '_' if source else ''}{tag + '_' if tag else ''}{form}.tsv"
    rows = read_tsv(os.path.join(build, name))
    if not rows:
        return None
    corners = [k for k in rows[0] if k not in ("row", "specification", "limit", "verdict")]
    # each row counts the corners where it has a figure (the pair's rows run at the 45
    # transistor corners, the reference's at those crossed with the resistor corners too)
    out = ["| row | specification | limit | least | at | most | at | corners | verdict |",
           "|---|---|---|--:|---|--:|---|--:|---|"]
    for r in rows:
        vals = []
        for c in corners:
            m = re.match(r"\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", r.get(c, "") or "")
            if m:
                vals.append((float(m.group(1)), c))
        if vals:
            lo, hi = min(vals), max(vals)
            cells = f"{fmt_against(lo[0], r['limit'])} | {lo[1]} | {fmt_against(hi[0], r['limit'])} | {hi[1]}"
        else:
            first = next((r[c] for c in corners if r.get(c) not in (None, "", "—")), "—")
            cells = f"{first} | | | "
        v = r["verdict"]
        n = sum(1 for c in corners if (r.get(c) or "—") not in ("—", ""))
        # corners held without a figure ("missing", "nan", "inf", "unreadable"): the least and
        # most are of the others, so say how many there are
        nf = n - len(vals)
        held = f"{n} ({nf} without a figure)" if nf else f"{n}"
        out.append(f"| {r['row']} | {r['specification']} | {r['limit']} | {cells} | {held} | {'**' + v + '**' if v.startswith('FAIL') else v} |")
    out.append("")
    return out


def layout_rows(ver):
    """The electrical rows of CACE's verdicts on the layout (VER: rows of verdicts.tsv; a row
    whose parameter is its own name is a physical one, left out): row -> lo, hi (the least and
    most figure over its parameters' min, typ and max cells), lot, hit (those cells' text, as
    CACE printed it) and st (Pass, or the last status that is not)."""
    rows = {}
    for v in ver:
        if v["parameter"] == v["row"]:
            continue
        r = rows.setdefault(v["row"], {"lo": None, "hi": None, "lot": "", "hit": "", "st": "Pass"})
        for key, pick in (("min", "lo"), ("max", "hi"), ("typ", None)):
            m = re.match(r"\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(.*)", v.get(key) or "")
            if not m:
                continue
            x = float(m.group(1))
            if r["lo"] is None or x < r["lo"]:
                r["lo"], r["lot"] = x, f"{m.group(1)} {m.group(2)}".strip()
            if r["hi"] is None or x > r["hi"]:
                r["hi"], r["hit"] = x, f"{m.group(1)} {m.group(2)}".strip()
        st = (v["status"].split() or ["?"])[0]
        if st != "Pass":
            r["st"] = st
    return rows


def gbw_spread(xs, lab):
    """The PTAT page's line on the OTA's GBW over the points XS (kHz, each a figure): most over
    least, and the two."""
    return (f"GBW spread over these {len(xs)} points, {lab}: {max(xs) / min(xs):.2f}× "
            f"({fmt(min(xs))} to {fmt(max(xs))} kHz).")


SPEC_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec")


def spec_limit(row_id, table="spec.tsv"):
    """The limit of row ROW_ID of a spec table, as lib/tubias/spec.tcl reads it: (text, kind,
    figure), kind "ge", "le" or "abs". A limit is read from the tables, never typed here; a row
    that is not there, or whose limit is of another kind, stops the report."""
    rows = read_tsv(os.path.join(SPEC_DIR, table)) or []
    for r in rows:
        if r["id"] == row_id:
            t = r["limit"].replace(" ", "")
            m = re.fullmatch(rf"([≥≤±])({NUM})", t)
            if not m:
                sys.exit(f"report.py: row {row_id} of spec/{table} has the limit '{r['limit']}', not ≥, ≤ or ±")
            return r["limit"], {"≥": "ge", "≤": "le", "±": "abs"}[m.group(1)], float(m.group(2))
    sys.exit(f"report.py: spec/{table} has no row {row_id}")


def limit_holds(kind, x, v):
    """Does the figure V hold the limit (KIND, X)? Both ends inclusive."""
    return v >= x if kind == "ge" else v <= x if kind == "le" else abs(v) <= x


def physical(build):
    found = {}
    for f in ("build", "drc", "lvs"):
        found.update(read_res(os.path.join(build, "layout", f + ".res")))
    # (shown as, the layout's key, unit, the spec row that holds it)
    rows = [("area", "pair_area_mm2", "mm²", "area"),
            ("Magic DRC", "magic_drc", "errors", "drc_magic"),
            ("KLayout DRC", "klayout_drc", "errors", "drc_klayout"),
            ("KLayout rule categories run", "klayout_categories", "", "drc_rules"),
            ("netgen LVS", "lvs_match", "match", "lvs")]
    out = ["| parameter | value | limit | verdict |", "|---|--:|---|---|"]
    for disp, key, unit, row in rows:
        lim, kind, x = spec_limit(row)
        if key in found and math.isfinite(found[key]):
            v = found[key]
            out.append(f"| {disp} | {fmt_against(v, lim, 4)} {unit} | {lim} | {'pass' if limit_holds(kind, x, v) else 'FAIL'} |")
        elif key in found:
            out.append(f"| {disp} | {found[key]} | {lim} | FAIL (not a figure) |")
        else:
            out.append(f"| {disp} | not run | {lim} | not run (no layout results in the build tree) |")
    out.append("")
    return out


#---- the PTAT reference and the block fed by it: a page of its own (docs/ptat.md) ----
def ptat_page(design, build, p, name, out):
    md = [f"# {name}: the PTAT reference `tubias_ptat`, and the block fed by it", ""]
    md.append(f"A self-biased ΔVbe reference (doc/ptat-analysis.md) that sources {8 * float(p['iref']) * 1e9:g} nA "
              f"(mirror_k × iref) at 27 °C into the pair's IREF pin, proportional to absolute temperature: "
              f"{p.get('ptat_nf')} fingers of `res_xhigh_po_0p35`, {p.get('ptat_lf')} µm each "
              f"({float(p.get('ptat_r', 'nan')) / 1e6:.4f} MΩ at tt, 27 °C), Q2 : Q1 = {p.get('ptat_n')} : 1 "
              f"`pnp_05v5_W0p68L0p68`, PMOS mirror `pfet_01v8_lvt` {p.get('ptat_wp')}/{p.get('ptat_lp')} µm, NMOS pair "
              f"`nfet_01v8` {p.get('ptat_wn')}/{p.get('ptat_ln')} µm, each with its self-cascode; start-up by a "
              "supply-edge kick. `tubias_top_ptat` is the served block with IREF from it: no ideal source on the "
              "block's inputs but Vref and the supplies.")
    md.append("")
    md.append("Rows of `spec/ptat.tsv`, held by `check/check.tcl` (`make check-short`, `check-full`). The corners "
              "cross the five transistor corners, 0/27/80 °C and 1.62/1.80/1.98 V with the resistor corners "
              "(names ending in `_rlow`, `_rhigh`: the kit's `parameters_res_low|high`, crossed by "
              "`sim/run.tcl`). An info row is printed, not held; its reason in `spec/ptat.tsv` says why.")
    md.append("")
    for form in ("full", "short"):
        for src, what in (("", "schematic"), ("_pex", "flat extraction of the layout")):
            ag = read_tsv(os.path.join(build, f"cace_ptat_{form}{src}", "agree.tsv"))
            if not ag:
                continue
            no = [r["row"] for r in ag if r["agree"] == "NO"]
            md.append(f"## CACE beside tubias's check ({form} form, {what})")
            md.append("")
            md.append("CACE's own pages: [tubias_ptat.md](tubias_ptat.md). Rows of the reference (`ptat_*`):")
            md.append("")
            md.append("| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |")
            md.append("|---|---|---|--:|--:|---|---|---|")
            for r in ag:
                md.append(f"| {r['row']} | {r['specification']} | {r['limit']} | {r['cace_min']} | {r['cace_max']} | "
                          f"{r['cace']} | {r['tubias']} | {'**NO**' if r['agree'] == 'NO' else r['agree']} |")
            md.append("")
            if no:
                md.append(f"**CACE and tubias disagree on: {', '.join(no)}.**")
                md.append("")
    done = False
    for src, what in (("", "schematic"), ("cx", "extracted layout, every capacitance")):
        for form in ("full", "short"):
            t = full_table(build, src, "ptat", form)
            if t:
                md.append(f"## {form.capitalize()} form ({what})")
                md.append("")
                md += t
                done = True
                break
    if not done:
        md.append("No results in the build tree (make sim-short check-short).")
        md.append("")
    # the OTA's GBW, phase margin and current against temperature at each process corner, with
    # and without the reference, at 1.80 V and the nominal resistor (the full form's runs)
    rows = []
    for pr in CORNERS_PROCESS:
        for t in TEMPS:
            c = os.path.join(build, f"{pr}_{t}_nom")
            fix, ptat = read_res(os.path.join(c, "ota.res")), read_res(os.path.join(c, "ota_ptat.res"))
            opf, opp = read_res(os.path.join(c, "op.res")), read_res(os.path.join(c, "op_ptat.res"))
            if not fix and not ptat:
                continue
            rows.append((pr, t, fix.get("gbw", math.nan), ptat.get("gbw", math.nan), fix.get("pm", math.nan),
                         ptat.get("pm", math.nan), opf.get("iota", math.nan), opp.get("iota", math.nan)))
    if rows:
        md.append("## The OTA against temperature: fixed Iref beside the PTAT reference")
        md.append("")
        md.append("Controlled OTA (on the regulated rails), 1.80 V, nominal resistor; `ota`/`op` with the ideal "
                  "Iref, `ota_ptat`/`op_ptat` with IREF from the reference.")
        md.append("")
        md.append("| process | T (°C) | GBW, fixed Iref (kHz) | GBW, PTAT (kHz) | PM, fixed (°) | PM, PTAT (°) | OTA current, fixed (nA) | OTA current, PTAT (nA) |")
        md.append("|---|--:|--:|--:|--:|--:|--:|--:|")
        for r in rows:
            md.append("| " + " | ".join([r[0], str(r[1])] + [fmt(x) for x in r[2:]]) + " |")
        md.append("")
        for col, lab in ((2, "fixed Iref"), (3, "PTAT reference")):
            xs = [r[col] for r in rows if not math.isnan(r[col])]
            if xs:
                md.append(gbw_spread(xs, lab))
        md.append("")
    with open(os.path.join(out, "ptat.md"), "w", encoding="utf-8") as f:
        f.write("\n".join(md))
    return "ptat.md"


def read_design(d):
    p = {}
    for line in open(os.path.join(d, "tubias.design"), encoding="utf-8"):
        if line.startswith("#") or not line.strip():
            continue
        k, v = line.split(None, 1)
        p[k] = v.strip().strip("{}")
    return p


def commit_of(path):
    """The commit of the work tree PATH lies in (and "with local changes" when a tracked file
    outside the designs' docs/ differs from it), or "unknown" when git cannot say."""
    import subprocess
    try:
        sha = subprocess.run(["git", "-C", path, "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "-C", path, "status", "--porcelain", "--untracked-files=no", "--", ":/", ":(top,exclude,glob)designs/*/docs/**"],
                            capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return sha + (" with local changes" if st else "")


def main():
    design, build = sys.argv[1], sys.argv[2]
    paper = sys.argv[3] if len(sys.argv) > 3 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "..", "..", "shared", "refs", "standard-cell-inverter-asv-generators.txt")
    p = read_design(design)
    name = p.get("name", os.path.basename(design))
    out = os.path.join(design, "docs")
    os.makedirs(out, exist_ok=True)
    char = os.path.join(build, "char")
    tables = paper_tables(paper)

    md = [f"# {name}: datasheet", ""]
    md.append(f"Regulator pair `tubias_pair` for {p.get('nload')} unit inverters: Iref {float(p['iref']) * 1e9:g} nA, "
              f"pass width {p.get('wpass_um')} µm, Miller {float(p['cmiller']) * 1e12:g} pF, "
              f"OTA demonstrator of five `inv_{p.get('ota_k')}`. Generated by `make datasheet` and `make characterise` "
              f"from the build tree, at commit {commit_of(design)}; CACE's own pages: [tubias_pair.md](tubias_pair.md) (pins, conditions, "
              "symbol, schematic) and [tubias_pair_schematic.md](tubias_pair_schematic.md) (its summary table).")
    md.append("")
    forms = [f for f in ("full", "short") if os.path.isfile(os.path.join(build, f"cace_{f}", "agree.tsv"))]
    form = forms[0] if forms else "short"
    md.append(f"## Specification: CACE beside tubias's check ({form} form)")
    md.append("")
    md.append("Every row of `spec/spec.tsv`: the specification's figure, the limit (the specification's where it has one), "
              "CACE's extreme values over the corners of the form, CACE's verdict and tubias's (`check/check.tcl`). A failing "
              "row is shown with its figures; \"FAIL (listed)\" is a row on the list of what tubias does not meet "
              "(`spec/unmet.tsv`). Spread rows (`@spread`) are info rows in CACE: the max/min ratio is tubias's.")
    md.append("")
    tab, disagree = spec_table(build, form)
    md += tab
    if disagree:
        md.append(f"**CACE and tubias disagree on: {', '.join(disagree)}.**")
        md.append("")
    for src, what in (("", "schematic"), ("cx", "extracted layout, every capacitance")):
        ft = full_table(build, src)
        if ft:
            md.append(f"## Every corner: tubias's check of the full form ({what})")
            md.append("")
            md.append("Each row's least and most value over the corners of `make check-full` "
                      + ("(`make check-cx-full`) " if src else "") + "and the corner where it occurs.")
            md.append("")
            md += ft
    md.append("## Physical parameters")
    md.append("")
    md.append("From the layout flow (`make layout`: `build/<name>/layout/*.res`, DRC counted over the "
              "whole hierarchy of `tubias_top`), which tubias's check holds:")
    md.append("")
    md += physical(build)
    lay = [d for d in ("layout", "rcx", "pex") if os.path.isfile(os.path.join(build, f"cace_{form}_{d}", "verdicts.tsv"))]
    if lay:
        ver = read_tsv(os.path.join(build, f"cace_{form}_{lay[0]}", "verdicts.tsv"))
        md.append(f"CACE on the layout (netlist source `{lay[0]}`; its tools run on the DUT cell "
                  "`tubias_pair` alone, Magic DRC and the kit's KLayout deck with feol, beol and offgrid):")
        md.append("")
        md.append("| parameter | CACE value | CACE |")
        md.append("|---|--:|---|")
        for v in ver:
            if v["parameter"] == v["row"]:
                st = v["status"].split()[0] if v["status"] else "?"
                md.append(f"| {v['row']} | {v['max'] or v['typ'] or v['min'] or '—'} | {'**FAIL**' if st == 'Fail' else st} |")
        md.append("")
        # the electrical rows on CACE's extraction, each over the corners of the form
        rows = layout_rows(ver)
        if rows:
            bad = [k for k, r in rows.items() if r["st"] != "Pass"]
            what = {"pex": "tubias's flat extraction of the layout with every capacitance (`layout/pexc`, the "
                           "netlist of the post-layout benches; CACE's verdicts are held against `make check-cx-"
                           f"{form}`)",
                    "rcx": "CACE's own R+C extraction", "layout": "CACE's extraction without parasitics"}[lay[0]]
            md.append(f"Every electrical row on {what}, over the corners of the {form} form "
                      f"({len(rows)} rows, {len(bad)} not passing{': ' + ', '.join(bad) if bad else ''}):")
            md.append("")
            md.append("| row | least | most | CACE |")
            md.append("|---|--:|--:|---|")
            for k, r in rows.items():
                md.append(f"| {k} | {r['lot'] or '—'} | {r['hit'] or '—'} | {'**' + r['st'] + '**' if r['st'] != 'Pass' else 'Pass'} |")
            md.append("")
            agree = os.path.join(build, f"cace_{form}_{lay[0]}", "agree.tsv")
            if os.path.isfile(agree):
                ag = read_tsv(agree)
                no = [r["row"] for r in ag if r["agree"] == "NO"]
                shared = sum(1 for r in ag if r["agree"] in ("yes", "NO"))
                md.append(f"CACE and tubias's check of the same extracted netlist: "
                          + (f"**disagree on {', '.join(no)}**." if no else f"agree on every one of the {shared} rows they share."))
                md.append("")

    mc = {k: mc_runs(char, k) for k in ("process", "mismatch")}
    md.append("## Monte Carlo: the uncontrolled OTA beside the controlled one and beside the ASV-generator paper")
    md.append("")
    md.append("Typical corner (tt, 27 °C, 1.80 V). Controlled: the OTA and the N loads on the regulated rails. "
              "Uncontrolled: the same five cells and N loads on fixed rails at the typical VDDctrl/VSSctrl. "
              "Process-only: the kit's process knobs drawn once per run for the whole die (fixed seeds 101...): "
              "the knobs of section mc, which ngspice would otherwise draw afresh for every device, and the "
              "threshold and oxide `*_mc` parameters that the kit's ngspice files hold at 0 and whose deviations "
              "only its comments give (nfet 6 mV, pfet_hvt 9 mV); "
              "mismatch-only: section tt_mm (fixed seeds 201...). The ASV-generator paper (180 nm, 0.35 V local supply) "
              "is the conventional OTA (Tables 2, 3) and the controlled one (Tables 6, 7); its Pd row is "
              "Itot times the supply and is left out. Each OTA instance draws its own mismatch: offset and "
              "current come from the unity-gain OTA, gain, GBW and phase margin from an open-loop copy, slew "
              "from a unity-gain step copy.")
    md.append("")
    for kind, tu, tc in (("process", 2, 6), ("mismatch", 3, 7)):
        if mc[kind] is None:
            md.append(f"{kind}-only Monte Carlo: not run (make characterise).")
            md.append("")
            continue
        md += mc_table(mc[kind], tables.get(tu, {}), tables.get(tc, {}),
                       f"{kind.capitalize()}-only (paper Tables {tu} and {tc})")
    plots = []
    if any(v is not None for v in mc.values()):
        plots += histograms({k: v for k, v in mc.items() if v is not None}, name, out)
    for f in (bode(char, name, out), rejection(char, name, out)):
        if f:
            plots.append(f)
    plots += over_temperature(build, p, name, out)
    md.append("## Plots")
    md.append("")
    for f in plots:
        md.append(f"![{f}]({f})")
        md.append("")
    timing = read_tsv(os.path.join(char, "timing.tsv"))
    cace_s = os.path.join(build, f"cace_{form}", "seconds")
    if timing or os.path.isfile(cace_s):
        md.append("## Run time")
        md.append("")
    if os.path.isfile(cace_s):
        md.append(f"CACE, {form} form on the schematic: {float(open(cace_s, encoding='utf-8').read()):.0f} s wall.")
        md.append("")
    if timing:
        wall = [t for t in timing if t["job"] == "wall"]
        jobs = [t for t in timing if t["job"] == "jobs"]
        mcj = [t for t in timing if t["runs"] not in ("-", "0")]
        n = sum(int(t["runs"]) for t in mcj)
        s = sum(float(t["seconds"]) for t in mcj)
        if wall:
            md.append(f"Characterisation (Monte Carlo, curves, temperature points not already in the build tree): "
                      f"{float(wall[0]['seconds']):.0f} s wall on {jobs[0]['seconds'] if jobs else '?'} jobs.")
        if n:
            md.append(f"Monte Carlo: {n} runs in {len(mcj)} ngspice processes, {s / n:.2f} s per run "
                      "(models loaded once per process).")
        md.append("")
    md.append("## The PTAT reference")
    md.append("")
    md.append(f"The reference that feeds IREF and the block fed by it have a page of their own: "
              f"[{ptat_page(design, build, p, name, out)}](ptat.md).")
    md.append("")
    with open(os.path.join(out, "datasheet.md"), "w", encoding="utf-8") as f:
        f.write("\n".join(md))
    print(f"report: wrote {os.path.join(out, 'datasheet.md')} and {len(plots)} plots"
          + (f"; CACE and tubias disagree on {', '.join(disagree)}" if disagree else ""))
    return 1 if disagree else 0


if __name__ == "__main__":
    sys.exit(main())
