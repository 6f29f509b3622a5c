#!/usr/bin/env python3
"""The rendered datasheet of one tubias design: tables and plots, from the build tree.

    report.py [--command CMD] [--figures RUN] DESIGN_DIR BUILD_DIR [PAPER_TEXT]

Reads CACE's verdicts (BUILD_DIR/cace_<form>/verdicts.tsv), tubias's check tables
(BUILD_DIR/check_[cx_][ptat_]<form>.tsv), the layout's results (BUILD_DIR/layout/*.res, when the
layout has run), the specification's mismatch benches (BUILD_DIR/tt_27_nom/*mc*.res), the
characterisation (BUILD_DIR/char: Monte Carlo runs, loop-gain and rejection curves;
BUILD_DIR/<corner>/*.res over temperature) and the list of what tubias does not meet
(spec/unmet.tsv). Writes DESIGN_DIR/docs/datasheet.md, ptat.md and their PNG plots, and puts
the provenance on every page of docs/, CACE's too: CMD, the command that wrote the page (the
Makefile passes it), the commit, RUN, the run whose figures the page shows (by default the
same command), and the design it describes (the SHA-256 of tubias.design and of the design's
views; tests/test_unmet.tcl holds each page's against its design). The ASV-generator paper's
figures (its Tables 2, 3, 6, 7) are read from its text in shared/refs, not typed in here.
"""
import hashlib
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
def ptat_page(design, build, p, name, out, prov, mc, lines):
    md = [f"# {name}: the PTAT reference `tubias_ptat`, and the block fed by it", ""] + prov + [""]
    md.append(f"A self-biased ΔVbe reference (doc/ptat-analysis.md) that sources {8 * float(p['iref']) * 1e9:g} nA "
              f"(mirror_k × iref) at 27 °C into the pair's IREF pin, proportional to absolute temperature: "
              f"{p.get('ptat_nf')} fingers of `res_xhigh_po_0p35`, {p.get('ptat_lf')} µm each "
              f"({float(p.get('ptat_r', 'nan')) / 1e6:.4f} MΩ at tt, 27 °C), Q2 : Q1 = {p.get('ptat_n')} : 1 "
              f"`pnp_05v5_W0p68L0p68`, PMOS mirror `pfet_01v8_lvt` {p.get('ptat_wp')}/{p.get('ptat_lp')} µm, NMOS pair "
              f"`nfet_01v8` {p.get('ptat_wn')}/{p.get('ptat_ln')} µm, each with its self-cascode; start-up by a "
              "supply-edge kick. `tubias_top_ptat` is the served block with IREF from it: no ideal source on the "
              "block's inputs but Vref and the supplies.")
    md.append("")
    tab, form, _ = rows_table(build, name, p, "ptat.tsv", "ptat", mc, lines)
    md.append(f"## Every row of the reference and of the block fed by it ({form or 'no'} form)")
    md.append("")
    md.append("Rows of `spec/ptat.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, "
              "`make check-cx-full` on the whole block's extraction). The corners "
              "cross the five transistor corners, 0/27/80 °C and 1.62/1.80/1.98 V with the resistor corners "
              "(names ending in `_rlow`, `_rhigh`: the kit's `parameters_res_low|high`, crossed by "
              "`sim/run.tcl`). An info row is printed, not held; its reason in `spec/ptat.tsv` says why. "
              + ROWS_LEGEND)
    md.append("")
    md += tab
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
        f.write("\n".join(md) + "\n")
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
    differs from it, but for what the main job itself writes: the designs' docs/ and the layout
    pictures make layout copies to doc/layout/), or "unknown" when git cannot say."""
    import subprocess
    try:
        sha = subprocess.run(["git", "-C", path, "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "-C", path, "status", "--porcelain", "--untracked-files=no", "--", ":/", ":(top,exclude,glob)designs/*/docs/**", ":(top,exclude,glob)doc/layout/*.png"],
                            capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return sha + (" with local changes" if st else "")


#---- the page's provenance: the run, the commit, the design it describes ----
def file_sha256(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def design_hashes(design):
    """The design a page describes: the SHA-256 of its tubias.design, and of its views (every
    regular file of the design folder but docs/, which the pages are): the text sha256sum prints
    for them, "<hash>  <path>" a line, paths relative to the folder, in byte order."""
    lines = []
    for top, dirs, files in os.walk(design):
        rel = os.path.relpath(top, design)
        if rel == "docs":
            dirs[:] = []
            continue
        for f in files:
            path = os.path.join(top, f)
            if os.path.isfile(path):
                r = os.path.normpath(os.path.join(rel, f)).replace(os.sep, "/")
                lines.append((r.encode("utf-8"), f"{file_sha256(path)}  {r}\n"))
    text = "".join(t for _, t in sorted(lines))
    return file_sha256(os.path.join(design, "tubias.design")), hashlib.sha256(text.encode("utf-8")).hexdigest()


def provenance(design, command, figures):
    """The page's provenance lines: the command and commit that wrote it, the run whose
    figures it shows, the design it describes (datasheet/README: the test holds them)."""
    dh, vh = design_hashes(design)
    return [f"Page written by `{command}` at commit {commit_of(design)}; figures: {figures}.",
            f"Design described: `tubias.design` sha256 `{dh}`; its views (every file of the design folder but docs/) sha256 `{vh}`."]


PROVENANCE_MARK = "<!-- tubias provenance -->"


def stamp_page(path, lines):
    """Put the provenance lines on a page another tool wrote (CACE's), after its title: between
    two marks, replaced when the page is stamped again."""
    text = open(path, encoding="utf-8").read()
    text = re.sub(rf"\n{re.escape(PROVENANCE_MARK)}\n.*?\n{re.escape(PROVENANCE_MARK)}\n", "\n", text, flags=re.S)
    head, sep, rest = text.partition("\n")
    block = "\n".join([PROVENANCE_MARK] + lines + [PROVENANCE_MARK])
    with open(path, "w", encoding="utf-8") as f:
        f.write(f"{head}\n{block}\n{rest}")


#---- every row on one table ----
UNMET_COLUMNS = ["row", "design", "form", "view", "status", "figure", "corner", "run", "why", "attempts"]


def unmet_lines(path=os.path.join(SPEC_DIR, "unmet.tsv")):
    """The lines of the list of what tubias does not meet, as check/unmet.tcl reads them; a
    missing list, another header or a line of another length stops the report."""
    if not os.path.isfile(path):
        sys.exit(f"report.py: the list of what tubias does not meet, {path}, is missing")
    out, head = [], None
    for n, line in enumerate(open(path, encoding="utf-8"), 1):
        if line.startswith("#") or not line.strip():
            continue
        cells = [c.strip() for c in line.rstrip("\n").split("\t")]
        if head is None:
            head = cells
            if head != UNMET_COLUMNS:
                sys.exit(f"report.py: {path}: header '{' '.join(head)}' is not '{' '.join(UNMET_COLUMNS)}'")
            continue
        if len(cells) != len(head):
            sys.exit(f"report.py: {path} line {n}: {len(cells)} fields, not {len(head)}")
        d = dict(zip(head, cells))
        d["line"] = n
        out.append(d)
    if head is None:
        sys.exit(f"report.py: {path} has no header line")
    return out


def unmet_find(lines, row, design, form, view):
    """The line that speaks for ROW of DESIGN in FORM and VIEW, as check/unmet.tcl finds it: a line
    naming the design before a * line; None when none does."""
    for named in (True, False):
        for l in lines:
            ds = l["design"].split()
            if l["row"] != row or (design not in ds if named else ds != ["*"]):
                continue
            forms, views = l["form"].split(), l["view"].split()
            if ("*" in forms or form in forms) and ("*" in views or view in views):
                return l
    return None


def figure_of(cell):
    """The figure of a check table's cell (an extracted cell reads "x (schematic's x)"), or None."""
    m = re.match(rf"\s*({NUM})", cell or "")
    return float(m.group(1)) if m else None


def least_most(r, corners):
    """The least and most figure of a check table's row over its corners, each with its corner
    ((value, corner) or None), and how many corners hold a cell without a figure."""
    vals = [(figure_of(r.get(c)), c) for c in corners]
    held = [c for c in corners if (r.get(c) or "—") not in ("—", "")]
    vals = [(v, c) for v, c in vals if v is not None]
    if not vals:
        return None, None, len(held)
    lo = min(vals, key=lambda t: t[0])
    hi = max(vals, key=lambda t: t[0])
    return lo, hi, len(held) - len(vals)


# A row's quantity under Monte Carlo, where a bench draws it (at tt, 27 °C, nominal supply, on
# the schematic): the spec's own mismatch benches (section tt_mm, the runs and seed of the spec
# tables' column mc) first, then the characterisation's per-run draws (make characterise:
# process-only and mismatch-only). (source, mean key, sigma key, how):
#   how "mv": the figures as they are; "dev": the mean as its deviation from the design value in
#   %, sigma (σ/µ in %) as %-points of it; "runs": the per-run column of the characterisation
MC_BENCH = {
    "iload": ("mc", "iload_mean", "iload_mean_sigma_pct", "dev", 1),
    "ota_vos": ("mc", "ota_vos_mean", "ota_vos_sigma", "mv", None),
    "ptat_iout": ("ptat_mc", "iout_mc_mean", "iout_mc_sigma_pct", "dev", "mirror_k"),
    "sys_iload27": ("mc_ptat", "iload_mean", "iload_mean_sigma_pct", "dev", 1),
    "sys_ota_vos": ("mc_ptat", "ota_vos_mean", "ota_vos_sigma", "mv", None),
}
MC_CHAR = {"iload": "iload_c", "ota_vos": "vos_c", "iota_ctl": "iota_c", "iota_fix": "iota_u",
           "gbw_ctl": "gbw_c", "gbw_fix": "gbw_u", "gain_ctl": "gain_c", "gain_fix": "gain_u",
           "pm_ota": "pm_c", "pm_ota_fix": "pm_u", "slew_ctl": "slew_c", "slew_fix": "slew_u"}


def mc_cells(build, row, p, mc, spec_row):
    """The Monte Carlo cells of ROW: (mismatch, process), each "µ ± σ (source)" or "—"."""
    iref_na = float(p["iref"]) * 1e9
    out = {}
    # a row that is itself a Monte Carlo figure (its bench's column mc is filled)
    if spec_row and spec_row.get("mc", "—") not in ("—", ""):
        bench = spec_row["bench"].split(":")[0]
        res = read_res(os.path.join(build, "tt_27_nom", f"{bench}.res"))
        n = res.get("mc_runs")
        seed = re.search(r"seed (\d+)", spec_row["mc"])
        kind = "process" if bench.endswith("pmc") else "mismatch"
        if n is not None and math.isfinite(n):
            out[kind] = (f"the row is this Monte Carlo's figure ({fmt(n)} runs"
                         f"{', seed ' + seed.group(1) if seed else ''})")
    if row in MC_BENCH and "mismatch" not in out:
        bench, km, ks, how, scale = MC_BENCH[row]
        res = read_res(os.path.join(build, "tt_27_nom", f"{bench}.res"))
        if km in res and ks in res and math.isfinite(res[km]) and math.isfinite(res[ks]):
            n = res.get("mc_runs")
            src = f"`{bench}`, {fmt(n) if n else '?'} runs"
            if how == "dev":
                ref = iref_na * (float(p[scale]) if isinstance(scale, str) else scale)
                mu, sd = 100 * (res[km] / ref - 1), res[ks] * res[km] / ref
            else:
                mu, sd = res[km], res[ks]
            out["mismatch"] = f"{fmt(mu)} ± {fmt(sd)} ({src})"
    if row in MC_CHAR:
        col = MC_CHAR[row]
        for kind in ("mismatch", "process"):
            if kind in out or mc.get(kind) is None:
                continue
            x = mc[kind][col]
            x = x[~np.isnan(x)]
            if len(x) < 2:
                continue
            mu, sd = float(np.mean(x)), float(np.std(x, ddof=1))
            if row == "iload":
                mu, sd = 100 * (mu / iref_na - 1), 100 * sd / iref_na
            out[kind] = f"{fmt(mu)} ± {fmt(sd)} (characterisation, {len(x)} runs)"
    return out.get("mismatch", "—"), out.get("process", "—")


def attempts_text(a):
    """The attempts column of a list's line, shortened: the count and where they are written."""
    m = re.match(r"^(\d+)\s*(?:\(([^;)]*))?", a or "")
    if not m:
        return a or "—"
    n, where = m.group(1), (m.group(2) or "").strip()
    doc = re.match(r"^(doc/\S+\.md)$", where)
    return f"{n} recorded" + (f" ({doc.group(1)})" if doc else "")


def rows_table(build, design_name, p, spec_file, tag, mc, lines):
    """Every row of SPEC_FILE on one table, from tubias's check of the full form (the short form
    when the full one has not run): the limit; the figure at typical (tt_27_nom) on the schematic
    and on the whole block's extraction; the least and most over the corners of each, with the
    corner; the Monte Carlo mean and σ; the verdict of each view, and a row on the list of what
    tubias does not meet shown as such with its line's figure. Returns (lines, form, rows)."""
    spec_rows = {r["id"]: r for r in (read_tsv(os.path.join(SPEC_DIR, spec_file)) or [])}
    for form in ("full", "short"):
        sch = read_tsv(os.path.join(build, f"check_{tag + '_' if tag else ''}{form}.tsv"))
        if sch:
            break
    if not sch:
        return [f"tubias's check has not run for this design (`make check-full`): no rows of `spec/{spec_file}`.", ""], None, []
    cx = read_tsv(os.path.join(build, f"check_cx_{tag + '_' if tag else ''}{form}.tsv")) or []
    cxr = {r["row"]: r for r in cx}
    corners = [k for k in sch[0] if k not in ("row", "specification", "limit", "verdict")]
    cx_corners = [k for k in cx[0] if k not in ("row", "specification", "limit", "verdict")] if cx else []
    out = [f"| row | specification | limit | typical, schematic | typical, extracted | least, schematic | most, schematic "
           f"| least, extracted | most, extracted | Monte Carlo, mismatch: µ ± σ | Monte Carlo, process: µ ± σ | verdict: schematic / extracted |",
           "|---|---|---|--:|--:|--:|--:|--:|--:|---|---|---|"]
    listed = []

    def span(r, cs, lim):
        lo, hi, nf = least_most(r, cs) if r else (None, None, 0)
        if lo is None:
            return "—", "—"
        if nf == 0 and sum(1 for c in cs if figure_of(r.get(c)) is not None) == 1:
            return f"one corner ({lo[1]})", f"one corner ({lo[1]})"
        extra = f" ({nf} corner{'s' if nf > 1 else ''} without a figure)" if nf else ""
        return (f"{fmt_against(lo[0], lim)} at {lo[1]}{extra}", f"{fmt_against(hi[0], lim)} at {hi[1]}{extra}")

    for r in sch:
        row, lim = r["row"], r["limit"]
        c = cxr.get(row)
        typ_s = r.get("tt_27_nom", "—") or "—"
        typ_x = (c.get("tt_27_nom", "—") or "—") if c else "—"
        typ_s = fmt_against(figure_of(typ_s), lim) if figure_of(typ_s) is not None else typ_s
        typ_x = fmt_against(figure_of(typ_x), lim) if figure_of(typ_x) is not None else typ_x
        ls, ms = span(r, corners, lim)
        lx, mx = span(c, cx_corners, lim)
        mm, mp = mc_cells(build, row, p, mc, spec_rows.get(row))
        verdicts = []
        for view, t in (("schematic", r), ("extracted", c)):
            if t is None:
                verdicts.append("not run")
                continue
            v = t["verdict"]
            l = unmet_find(lines, row, design_name, form, view)
            if v.startswith("FAIL") and l is not None and l["status"] == "unmet":
                listed.append((row, view, l))
                v = f"**unmet** (listed: {l['figure']} at {l['corner']})"
            elif v.startswith("FAIL"):
                v = f"**{v}**"
            verdicts.append(v)
        verdict = verdicts[0] if verdicts[0] == verdicts[1] else " / ".join(verdicts)
        spec = spec_rows.get(row, {}).get("specification", r["specification"])
        out.append(f"| {row} | {spec} | {lim} | {typ_s} | {typ_x} | {ls} | {ms} | {lx} | {mx} | {mm} | {mp} | {verdict} |")
    out.append("")
    if listed:
        out.append("Rows on the list of what tubias does not meet (`spec/unmet.tsv`, printed by `make test`), "
                   "each with its line's figure: the least favourable over the recorded run it names, "
                   "and its design attempts:")
        out.append("")
        seen = set()
        for row, view, l in listed:
            if l["line"] in seen:
                continue
            seen.add(l["line"])
            out.append(f"- {row} ({l['design']}, form {l['form']}, view {l['view']}): unmet, best figure {l['figure']} at "
                       f"{l['corner']}; attempts {attempts_text(l['attempts'])}.")
        out.append("")
    return out, form, sch


ROWS_LEGEND = ("Typical: tt, 27 °C, nominal supply (and nominal resistor). Extracted: the whole block's extraction "
               "with every capacitance (`make sim-cx-full`, the netlist of the post-layout benches). Least and most: "
               "over the corners of the form, each with its corner. Monte Carlo: at typical on the schematic, "
               "µ ± σ of the row's quantity where a bench draws it (the specification's mismatch benches with their "
               "runs and seed, else the characterisation's, `make characterise`); \"—\" where no Monte Carlo "
               "bench draws the row's quantity. A row on the list of what tubias does not meet is shown "
               "as unmet with its line's figure.")


def main():
    args = sys.argv[1:]
    command, figures = "make datasheet characterise", "made by the same command"
    while args and args[0].startswith("--"):
        if args[0] == "--command" and len(args) > 1:
            command, args = args[1], args[2:]
        elif args[0] == "--figures" and len(args) > 1:
            figures, args = args[1], args[2:]
        else:
            sys.exit(f"report.py: unknown option {args[0]} (usage: report.py [--command CMD] [--figures RUN] DESIGN_DIR BUILD_DIR [PAPER_TEXT])")
    if len(args) not in (2, 3):
        sys.exit("usage: report.py [--command CMD] [--figures RUN] DESIGN_DIR BUILD_DIR [PAPER_TEXT]")
    design, build = args[0], args[1]
    paper = args[2] if len(args) > 2 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "..", "..", "shared", "refs", "standard-cell-inverter-asv-generators.txt")
    p = read_design(design)
    name = p.get("name", os.path.basename(design))
    out = os.path.join(design, "docs")
    os.makedirs(out, exist_ok=True)
    char = os.path.join(build, "char")
    tables = paper_tables(paper)
    lines = unmet_lines()
    prov = provenance(design, command, figures)
    mc = {k: mc_runs(char, k) for k in ("process", "mismatch")}

    md = [f"# {name}: datasheet", ""] + prov + [""]
    md.append(f"Regulator pair `tubias_pair` for {p.get('nload')} unit inverters: Iref {float(p['iref']) * 1e9:g} nA, "
              f"pass width {p.get('wpass_um')} µm, Miller {float(p['cmiller']) * 1e12:g} pF, "
              f"OTA demonstrator of five `inv_{p.get('ota_k')}`. CACE's own pages: [tubias_pair.md](tubias_pair.md) (pins, conditions, "
              "symbol, schematic) and [tubias_pair_schematic.md](tubias_pair_schematic.md) (its summary table).")
    md.append("")
    tab, rform, _ = rows_table(build, name, p, "spec.tsv", "", mc, lines)
    md.append(f"## Every row of the specification ({rform or 'no'} form)")
    md.append("")
    md.append("Rows of `spec/spec.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, "
              "`make check-cx-full` on the whole block's extraction). " + ROWS_LEGEND)
    md.append("")
    md += tab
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
    md.append("## Physical parameters")
    md.append("")
    md.append("From the layout flow (`make layout`: `build/<name>/layout/*.res`, DRC counted on each cell "
              "the generator emits alone and on the whole block, `tubias_top_ptat`), which tubias's check holds:")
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
              f"[{ptat_page(design, build, p, name, out, prov, mc, lines)}](ptat.md).")
    md.append("")
    with open(os.path.join(out, "datasheet.md"), "w", encoding="utf-8") as f:
        f.write("\n".join(md) + "\n")
    # CACE's own pages name the run and the design too
    for f in sorted(os.listdir(out)):
        if f.endswith(".md") and f not in ("datasheet.md", "ptat.md"):
            stamp_page(os.path.join(out, f), prov)
    print(f"report: wrote {os.path.join(out, 'datasheet.md')} and {len(plots)} plots"
          + (f"; CACE and tubias disagree on {', '.join(disagree)}" if disagree else ""))
    return 1 if disagree else 0


if __name__ == "__main__":
    sys.exit(main())
