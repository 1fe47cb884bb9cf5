from __future__ import annotations

import os
from pathlib import Path

from . import measure, spice

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

EDGE = 50e-12          # logic-driver input edge
REF_HALF = 0.4         # V, half the reference's 0.8 V swing
REF_COUPLING = 0.97    # share of the reference's swing at refbuf's input node: xcc's 1.0 pF
                       # against the node's own 30 fF (cells/refbuf.sp)
T_LOGIC_ON = 0.2e-9    # logic outputs settle after this time


def preamble(env: dict, title: str, levels: list[str]) -> str:
    """Title, signoff's corner header and cells, the standard cells and the levels named."""
    lines = [f"* {title} ({env['corner']}, vdd {env['vdd']} V, vcc {env['vcc']} V, "
             f"{env['temp']} C)",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {STDCELL}"]
    lines += [f".include levels/{name}.sp" for name in levels]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    return "\n".join(lines) + "\n"


def logic_bit(node: str, level: int | None = None, pwl: list[tuple[float, int]] | None = None) -> str:
    """A logic output `node` driven by an sg13g2_buf_2, the logic's own output driver.

    level: a static 0/1; pwl: [(time, value), ...] changes with 50 ps edges."""
    src = f"vlg_{node} lg_{node} 0 "
    if pwl is None:
        src += "{vdd}" if level else "0"
    else:
        # pwl[0] is the level at t = 0, and each later (t, value) starts a 50 ps edge at t.
        volts = lambda val: "{vdd}" if val else "0"
        t0, first = pwl[0]
        if t0 != 0:
            raise ValueError("the first point of a logic waveform is at t = 0")
        points = ["0", volts(first)]
        prev = first
        for t, val in pwl[1:]:
            points += [f"{t:.6g}", volts(prev), f"{t + EDGE:.6g}", volts(val)]
            prev = val
        src += "PWL(" + " ".join(points) + ")"
    return (src + "\n" +
            f"xlg_{node} {node} lg_{node} vdd 0 sg13g2_buf_2\n")


def logic_load(node: str) -> str:
    """What a logic input `node` sees: the logic's synchroniser as one sg13g2_inv_1."""
    return f"xld_{node} ld_{node} {node} vdd 0 sg13g2_inv_1\n"


def band_bits(code: int) -> str:
    if not 0 <= code <= 63:
        raise ValueError(f"band code {code} is not 0..63")
    return "".join(logic_bit(f"b{k}", (code >> k) & 1) for k in range(6))


def icp_bits(code: int) -> str:
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code} is not 0..7")
    return "".join(logic_bit(f"icp{k}", (code >> k) & 1) for k in range(3))


def divider_front() -> str:
    """The divider's first two cml_div2 stages on the tank, with the divider level's wires: what
    the tank and the first stage see of the divider. The bias cell's outputs to the stages left
    out go into their input diodes (one Vbe each)."""
    return ("xd1 tp tn d1p d1n idiv0 vcc 0 cml_div2\n"
            "xd2 d1p d1n d2p d2n idiv1 vcc 0 cml_div2\n"
            "cwd1p d1p 0 4f   ; wire: as in the divider level\n"
            "cwd1n d1n 0 4f   ; wire: as in the divider level\n"
            "cwd2p d2p 0 4f   ; wire: as in the divider level, its third stage left out\n"
            "cwd2n d2n 0 4f   ; wire: as cwd2p\n"
            "xqidiv2 idiv2 idiv2 0 0 npn13G2 Nx=1\n"
            "xqidiv3 idiv3 idiv3 0 0 npn13G2 Nx=1\n"
            "xqicml icml icml 0 0 npn13G2 Nx=1\n")


def output_load() -> str:
    """The output buffer's load: 50 fF per side, kit MIM capacitors (5.77 um square)."""
    return ("xcload_p op 0 cap_cmim w=5.77u l=5.77u\n"
            "xcload_n on 0 cap_cmim w=5.77u l=5.77u\n")


ICP_CODE = 3   # the pump's current code out of reset, 240 uA


def herzlock_level(env: dict, title: str, code: int, icp_code: int, hold: str,
                   ref_delay: float = 0.0, temp: float | None = None,
                   rstb_at: float = 0.3e-9) -> str:
    """levels/herzlock.sp at band `code`, pump code `icp_code` and the tail table's tail code,
    logic inputs behind their drivers, the reference running and the tank kicked, without .ic, options or analysis.

    hold is the hold driver's stimulus (logic_bit), temp overrides the corner's and rstb_at
    is the dividers' reset release (s)."""
    from . import tail   # tail's bits are decks' logic drivers
    vcc = env["vcc"]
    txt = preamble(env, title, ["vco", "divider", "loop_core", "herzlock"])
    if temp is not None:
        txt += f"* junction temperature set by the bench, after the corner's header\n.temp {temp:g}\n"
    txt += logic_bit("en", 1) + logic_bit("rstb", pwl=[(0, 0), (rstb_at, 1)])
    txt += band_bits(code) + icp_bits(icp_code) + hold + tail.bits(tail.code_at(env, temp))
    # the peak detector is off after the trims, as in lock
    txt += logic_bit("amp_en", 0) + logic_load("amp_hi")
    txt += ("* reference: 500 MHz, 0.8 V, 100 ps edges, from a 50 ohm source\n"
            f"vref rsrc 0 PULSE(0 0.8 {ref_delay:.6g} 100p 100p 900p 2n)\n"
            "rref rsrc ref 50\n")
    txt += ("xh ref op on fb cnt_clk clk vtune b0 b1 b2 b3 b4 b5 icp0 icp1 icp2 hold t0 t1 t2 t3 "
            "amp_en amp_hi en rstb vcc vdd 0 herzlock\n" + output_load())
    txt += f".ic v(xh.tp)={vcc + 0.05:.4f} v(xh.tn)={vcc - 0.05:.4f}\n"
    return txt


def refbuf_low(env: dict, folder: Path) -> float:
    """refbuf's input node as it sits in the reference's low half once its 20 ns input coupling
    has settled: its own bias (an operating point of refbuf alone, the reference held low) less
    the share of the half swing that reaches it. Under mismatch its devices draw other values
    than in a run, which leaves the start a few mV off and the reference edge drifting by under
    1 ps over the run."""
    txt = (f"* refbuf's input bias ({env['corner']}, vdd {env['vdd']} V)\n"
           f".include {env['header']}\n.include {env['netlist']}\n"
           "vvdd vdd 0 {vdd}\nvref ref 0 0\nxref ref refo vdd 0 refbuf\n"
           ".control\nop\nprint v(xref.a)\nquit\n.endc\n.end\n")
    log = spice.run(txt, folder, [])
    for line in log.splitlines():
        key, sep, val = line.partition("=")
        if sep and key.strip() == "v(xref.a)":
            try:
                return float(val) - REF_COUPLING * REF_HALF
            except ValueError:
                break
    raise measure.MeasureError(f"{folder}: the operating point printed no refbuf input level")


def refbuf_start(path: str, a_low: float) -> str:
    """.ic of refbuf's input node (instance path `path`) at a_low (refbuf_low), so that its
    edges do not drift while the coupling settles; every reference source here starts low."""
    return ("* refbuf's input coupling charged as it sits in the reference's low half, so\n"
            "* that the edge it makes does not drift while its 20 ns coupling settles\n"
            f".ic v({path}.a)={a_low:.5f}\n")
