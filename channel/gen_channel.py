#!/usr/bin/env python3
"""Channel model: the far-end pads to the receiver pads.

    inp --| pad |-- 3 m twinax --- 20 cm FR-4 trace --- package --| pad |-- outp
    inn --  the same, uncoupled from the p side                        -- outn

Each side is a single-ended 50 ohm line to ground (100 ohm differential, the
two sides uncoupled), with 200 fF of pad and ESD at each end.

Each segment is a transmission line with, per metre,

    Z'(f) = j w L + Zint(f)        Zint(f) = Rdc sqrt(1 + j f / fd)
    Y'(f) = j w Cinf eps(f) / eps_inf

Zint is the skin effect.  It is Rdc at DC and (1 + j) Rdc sqrt(f / 2 fd) above
the skin corner fd, which is set so that Re Zint(F_REF) = r_ac.  eps(f) is the
causal wideband Debye (Djordjevic-Sarkar) permittivity, with eps_r and tan_d
at F_REF and a loss tangent nearly flat across the band.  L and Cinf are set
so that the lossless part of the line, sqrt(L / Cinf), is Z0 = 50 ohm and its
delay is tau = length sqrt(eps_inf) / c.

The line is exp(-gamma length), which is the pure delay exp(-j w tau) times the
loss exp(-Lam / Z0), with

    Lam(f) = Z0 (gamma(f) length - j w tau).

The delay goes into lossless T lines (ngspice T, rel=10), and the loss into N
lumped sections spaced along them.  Lfit = Lam - Rdc length / 2 is fitted by a
Foster sum of parallel R-L branches (R_k, L_k).  A section is a symmetric T of
a series arm Zs / 2, a shunt arm Ys and a series arm Zs / 2, with

    Zs = (Rdc length + Lfit) / N        (R0 and the R-L branches in series)
    Ys = (Lfit / N) / Z0**2             (series R-C branches in parallel,
                                         R' = Z0**2 / R_k, C' = L_k / Z0**2)

The skin and dielectric loss is thus split evenly between the series and the
shunt arm.  That is Heaviside's distortionless condition (R / L = G / C), so
each section is matched to Z0 and passes exp(-Lam / (N Z0)) with an error of
third order in its loss.  A few sections along the T lines give the loss of
the line without the ripple of a short RLGC ladder.  Only the small DC
resistance sits in series alone.

With rel=10 the T lines set no breakpoints of their own, so a bench must bound
the time step (20 ps or less keeps the pulse response within 0.3 %).

The channel loss is LOSS_DB = 14.0 dB at F_NYQ = 500 MHz.  The package and the
trace are new parts, and the rest of the loss (connectors, ageing, margin) is
put into the cable as a factor on the skin resistance of a new 30 AWG cable.
"""

import argparse
import dataclasses
import os
import sys

import numpy as np
import skrf
from scipy.optimize import brentq, lsq_linear

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SPICE_PATH = os.path.join(HERE, "channel.spice")
PLOT_PATH = os.path.join(ROOT, "doc", "channel_loss.png")

C0 = 299792458.0            # m/s
MU0 = 4e-7 * np.pi          # H/m
RHO_CU = 1.72e-8            # ohm m, copper

Z0 = 50.0                   # ohm, each side to ground
C_PAD = 200e-15             # F, pad and ESD, each side, at each end
F_NYQ = 500e6               # Hz, Nyquist of 1 Gb/s
LOSS_DB = 14.0              # dB, insertion loss at F_NYQ, pad to pad
F_REF = 1e9                 # Hz, where eps_r, tan_d and r_ac are quoted
F_DS = (1e3, 1e12)          # Hz, band of the wideband Debye permittivity

# Foster fit of the loss: branch corners, and the band over which it is fitted
F_CORNERS = np.geomspace(1e6, 100e9, 8)
F_FIT = np.geomspace(3e6, 10e9, 240)
SIG_DIGITS = 5              # element values are rounded to this many digits
T_REL = 10                  # ngspice T element breakpoint control


def surface_resistance(f):
    """Rs = sqrt(pi f mu0 rho), ohm per square."""
    return np.sqrt(np.pi * f * MU0 * RHO_CU)


@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    length: float       # m
    eps_r: float        # relative permittivity at F_REF
    tan_d: float        # loss tangent at F_REF
    r_dc: float         # ohm/m, DC resistance, signal and return
    r_ac: float         # ohm/m, skin resistance at F_REF, signal and return
    sections: int       # lumped loss sections in the ladder

    def permittivity(self, f):
        """Djordjevic-Sarkar: eps(f) = eps_inf + d_eps F(f),
        F(f) = log10((f2 + j f) / (f1 + j f)) / log10(f2 / f1),
        with eps(F_REF) = eps_r (1 - j tan_d)."""
        f1, f2 = F_DS

        def shape(x):
            return np.log10((f2 + 1j * x) / (f1 + 1j * x)) / np.log10(f2 / f1)

        d_eps = -self.eps_r * self.tan_d / shape(F_REF).imag
        eps_inf = self.eps_r - d_eps * shape(F_REF).real
        return eps_inf + d_eps * shape(f), eps_inf

    @property
    def delay(self):
        """tau = length sqrt(eps_inf) / c, the delay of the lossless part."""
        return self.length * np.sqrt(self.permittivity(F_REF)[1]) / C0

    def rlgc(self, f):
        """Z'(f), Y'(f) per metre."""
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        eps, eps_inf = self.permittivity(f)
        v_inf = C0 / np.sqrt(eps_inf)
        ind = Z0 / v_inf                        # L, H/m
        cap_inf = 1.0 / (Z0 * v_inf)            # Cinf, F/m
        f_skin = F_REF * self.r_dc ** 2 / (2 * self.r_ac ** 2)
        z_int = self.r_dc * np.sqrt(1 + 1j * f / f_skin)
        return 1j * w * ind + z_int, 1j * w * cap_inf * eps / eps_inf

    def gamma(self, f):
        zp, yp = self.rlgc(f)
        return np.sqrt(zp * yp)

    def loss_impedance(self, f):
        """Lam(f) - Rdc length / 2, with Lam = Z0 (gamma length - j w tau):
        the part of the loss that the Foster branches carry."""
        f = np.asarray(f, dtype=float)
        lam = Z0 * (self.gamma(f) * self.length - 2j * np.pi * f * self.delay)
        return lam - self.r_dc * self.length / 2


# Package: a 12 mm build-up substrate strip, 20 um x 15 um.  For a strip
# over planes, strip and return together give about Rs / w.
PKG_W, PKG_T = 20e-6, 15e-6
# Board: 20 cm of 5 mil (125 um), 1 oz (35 um) FR-4 stripline.
PCB_W, PCB_T = 125e-6, 35e-6
# Cable: 30 AWG (0.255 mm) solid wire; its share of the shield adds about half
# again to the wire's own resistance, at DC and at high frequency.
AWG30_D = 0.255e-3
SHIELD_SHARE = 1.5


def segments(cable_factor):
    """The channel from the far-end pads inward, one side."""
    wire_area = np.pi * AWG30_D ** 2 / 4
    return [
        Segment("twinax 30 AWG, 3 m", 3.0, eps_r=1.5, tan_d=3e-4,
                r_dc=SHIELD_SHARE * RHO_CU / wire_area,
                r_ac=cable_factor * SHIELD_SHARE
                * surface_resistance(F_REF) / (np.pi * AWG30_D),
                sections=6),
        Segment("FR-4 trace, 20 cm", 0.20, eps_r=4.2, tan_d=0.02,
                r_dc=RHO_CU / (PCB_W * PCB_T),
                r_ac=surface_resistance(F_REF) / PCB_W,
                sections=2),
        Segment("package, 12 mm", 0.012, eps_r=3.5, tan_d=0.01,
                r_dc=RHO_CU / (PKG_W * PKG_T),
                r_ac=surface_resistance(F_REF) / PKG_W,
                sections=1),
    ]


# abcd matrices, vectorised over frequency

def _abcd(a, b, c, d):
    m = np.empty((len(a), 2, 2), dtype=complex)
    m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1] = a, b, c, d
    return m


def abcd_series(z):
    one = np.ones_like(z)
    return _abcd(one, z, 0 * z, one)


def abcd_shunt(y):
    one = np.ones_like(y)
    return _abcd(one, 0 * y, y, one)


def abcd_tline(f, td):
    th = 2 * np.pi * f * td
    return _abcd(np.cos(th), 1j * Z0 * np.sin(th), 1j * np.sin(th) / Z0, np.cos(th))


def abcd_line(f, seg):
    """A distributed RLGC line (for the one-segment comparisons in tests)."""
    zp, yp = seg.rlgc(f)
    g, zc = np.sqrt(zp * yp) * seg.length, np.sqrt(zp / yp)
    return _abcd(np.cosh(g), zc * np.sinh(g), np.sinh(g) / zc, np.cosh(g))


def s21_of_abcd(m):
    """S21 between Z0 ports."""
    return 2 / (m[:, 0, 0] + m[:, 0, 1] / Z0 + m[:, 1, 0] * Z0 + m[:, 1, 1])


# the ladder

def _round(x):
    return float(f"{x:.{SIG_DIGITS}g}")


def foster_fit(target_of_f):
    """Non-negative R-L branches [(R_k, L_k)] at the corners F_CORNERS, fitted
    to the target over F_FIT relative to |target|."""
    target = target_of_f(F_FIT)
    basis = np.array([(1j * F_FIT / fk) / (1 + 1j * F_FIT / fk)
                      for fk in F_CORNERS]).T
    weight = 1 / np.abs(target)
    a = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    b = np.concatenate([target.real * weight, target.imag * weight])
    r = lsq_linear(a, b, bounds=(0, np.inf), method="bvls").x
    keep = r > 1e-6 * r.max()
    return [(rk, rk / (2 * np.pi * fk)) for rk, fk in zip(r[keep], F_CORNERS[keep])]


def stages(cable_factor):
    """Two-port stages of one side, far-end pad first, as ('cap', C),
    ('tline', td) or ('section', R0, [(R, L)], [(R, C)]).  Values are rounded
    so that the netlist and s21_model() use the same numbers."""
    out = [("cap", C_PAD)]
    for seg in segments(cable_factor):
        n = seg.sections
        branches = foster_fit(seg.loss_impedance)       # whole segment
        r0 = _round(seg.r_dc * seg.length / (2 * n))       # half a section
        series = [(_round(r / (2 * n)), _round(ind / (2 * n))) for r, ind in branches]
        shunt = [(_round(Z0 ** 2 * n / r), _round(ind / (n * Z0 ** 2)))
                 for r, ind in branches]
        out.append(("tline", seg.delay / (2 * n)))
        for k in range(n):
            out += [("section", r0, series, shunt),
                    ("tline", seg.delay / (n if k < n - 1 else 2 * n))]
    out.append(("cap", C_PAD))
    merged = []                         # all the T lines are Z0: join neighbours
    for st in out:
        if st[0] == "tline" and merged and merged[-1][0] == "tline":
            merged[-1] = ("tline", merged[-1][1] + st[1])
        else:
            merged.append(st)
    return [("tline", _round(st[1])) if st[0] == "tline" else st for st in merged]


def abcd_stages(f, sts):
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    m = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    for st in sts:
        if st[0] == "cap":
            m = m @ abcd_shunt(1j * w * st[1])
        elif st[0] == "tline":
            m = m @ abcd_tline(f, st[1])
        elif st[0] == "section":
            z = st[1] + sum(1j * w * ind * r / (r + 1j * w * ind) for r, ind in st[2])
            y = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in st[3])
            arm = abcd_series(z + 0j)
            m = m @ arm @ abcd_shunt(y + 0j) @ arm
        else:
            raise ValueError(st)
    return m


# S21

def _frequency(f):
    return skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")


def network_line(f, cable_factor=None):
    """scikit-rf Network of the distributed lines with the pads, Z0 ports.
    f must be > 0 (the line formulas are singular at 0 Hz)."""
    cable_factor = CABLE_FACTOR if cable_factor is None else cable_factor
    freq = _frequency(f)
    lumped = skrf.media.DefinedGammaZ0(freq, z0_port=Z0, z0=Z0)
    pad = lumped.shunt_capacitor(C_PAD)
    ntw = pad
    for seg in segments(cable_factor):
        zp, yp = seg.rlgc(freq.f)
        media = skrf.media.DefinedGammaZ0(freq, z0_port=Z0, z0=np.sqrt(zp / yp),
                                          gamma=np.sqrt(zp * yp))
        ntw = ntw ** media.line(seg.length, "m")
    return ntw ** pad


def network_model(f, sts=None):
    """scikit-rf Network of the ladder in channel.spice, Z0 ports."""
    sts = STAGES if sts is None else sts
    freq = _frequency(f)
    return skrf.Network(frequency=freq, s=skrf.network.a2s(abcd_stages(freq.f, sts), Z0),
                        z0=Z0)


def s21_line(f, cable_factor=None):
    """S21 of the lines; 0 Hz is taken at 1 Hz, where the formulas hold."""
    f = np.where(np.asarray(f, dtype=float) == 0, 1.0, f)
    return network_line(f, cable_factor).s[:, 1, 0]


def s21_model(f, sts=None):
    """Straight from the ABCD cascade; valid at 0 Hz too."""
    return s21_of_abcd(abcd_stages(f, STAGES if sts is None else sts))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def solve_cable_factor():
    """The factor on a new cable's skin resistance that makes the line
    LOSS_DB at F_NYQ."""
    return brentq(lambda k: loss_db(s21_line([F_NYQ], k))[0] - LOSS_DB,
                  0.5, 20.0, xtol=1e-9)


CABLE_FACTOR = solve_cable_factor()
STAGES = stages(CABLE_FACTOR)
DELAY = sum(st[1] for st in STAGES if st[0] == "tline")


# pulse response by FFT

def trapezoid_spectrum(f, width, edge, t0):
    """Spectrum of a unit trapezoid pulse that starts rising at t0, with 0-100 %
    edges of `edge` and a 50 % width of `width`."""
    f = np.asarray(f, dtype=float)
    centre = t0 + edge / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(s21_of_f, amplitude=1.0, width=1e-9, edge=80e-12, t0=1e-9,
                   dt=10e-12, n=2 ** 15):
    """Voltage across the Z0 load when a Thevenin source of `amplitude` drives
    the channel through Z0.  The record of n dt is periodic, so it must outlast
    the tail of the response, and s21_of_f must accept 0 Hz."""
    f = np.fft.rfftfreq(n, dt)
    h = s21_of_f(f)
    if not np.all(np.isfinite(h)):
        raise ValueError("S21 is not finite")
    spectrum = h * trapezoid_spectrum(f, width, edge, t0) * amplitude / 2
    return np.arange(n) * dt, np.fft.irfft(spectrum, n) / dt


# netlist

def _g(x):
    return f"{x:.{SIG_DIGITS}g}"


def netlist(sts=None):
    sts = STAGES if sts is None else sts
    segs = segments(CABLE_FACTOR)
    f_nyq = np.array([F_NYQ])
    n_sec = sum(1 for st in sts if st[0] == "section")
    n_branch = sum(2 * len(st[2]) + len(st[3]) for st in sts if st[0] == "section")
    n_tline = sum(1 for st in sts if st[0] == "tline")
    lines = [
        "* Generated by channel/gen_channel.py -- do not edit by hand.",
        "* Change the script and run: build/venv/bin/python channel/gen_channel.py",
        "*",
        "* Channel, far-end pads (inp, inn) to receiver pads (outp, outn); each side",
        "* a 50 ohm line to gnd, the two uncoupled; 200 fF of pad and ESD per side at",
        "* each end, included.",
        f"* Loss at 500 MHz: {loss_db(s21_line(f_nyq))[0]:.2f} dB (lines),"
        f" {loss_db(s21_model(f_nyq, sts))[0]:.2f} dB (this ladder);"
        f" delay {DELAY * 1e9:.3f} ns.",
    ]
    for seg in segs:
        lines.append(f"*   {seg.name}: {loss_db(s21_of_abcd(abcd_line(f_nyq, seg)))[0]:.2f} dB,"
                     f" {seg.delay * 1e9:.3f} ns, {seg.sections} section(s)")
    lines += [
        f"* Cable skin loss {CABLE_FACTOR:.2f} x a new 30 AWG cable's (budget fill).",
        f"* Per side: {n_tline} T lines, {n_sec} loss sections, {n_branch} R-L/R-C branches.",
        f"* The T lines (rel={T_REL}) set no breakpoints: bound the time step (<= 20 ps).",
        "",
        ".subckt channel inp inn outp outn gnd",
        "xp inp outp gnd channel_side",
        "xn inn outn gnd channel_side",
        ".ends channel",
        "",
        ".subckt channel_side in out gnd",
    ]
    node = "in"
    i_t = i_s = 0
    for j, st in enumerate(sts):
        last = j == len(sts) - 1
        if st[0] == "cap":
            lines.append(f"c{'out' if last else 'in'} {node} gnd {_g(st[1])}")
        elif st[0] == "tline":
            i_t += 1
            nxt = "out" if all(s[0] == "cap" for s in sts[j + 1:]) else f"t{i_t}"
            lines.append(f"t{i_t} {node} gnd {nxt} gnd z0={_g(Z0)} td={_g(st[1])} rel={T_REL}")
            node = nxt
        elif st[0] == "section":
            i_s += 1
            lines.append(f"* loss section {i_s}")
            for arm in "ab":
                a = f"s{i_s}{arm}0"
                lines.append(f"r{i_s}{arm}0 {node} {a} {_g(st[1])}")
                for k, (r, ind) in enumerate(st[2], 1):
                    b = f"s{i_s}{arm}{k}" if k < len(st[2]) else f"s{i_s}{arm}"
                    lines.append(f"r{i_s}{arm}{k} {a} {b} {_g(r)}")
                    lines.append(f"l{i_s}{arm}{k} {a} {b} {_g(ind)}")
                    a = b
                node = a
                if arm == "a":
                    for k, (r, c) in enumerate(st[3], 1):
                        lines.append(f"r{i_s}y{k} {node} s{i_s}y{k} {_g(r)}")
                        lines.append(f"c{i_s}y{k} s{i_s}y{k} gnd {_g(c)}")
    lines += [".ends channel_side", ""]
    return "\n".join(lines)


# plot

def plot(path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.geomspace(10e6, 5e9, 300)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f / 1e9, -loss_db(s21_line(f)), "k", lw=2, label="RLGC lines (scikit-rf)")
    ax.semilogx(f / 1e9, -loss_db(s21_model(f)), "C1--", lw=1.5, label="ladder in channel.spice")
    for seg, style in zip(segments(CABLE_FACTOR), ["C0:", "C2:", "C3:"]):
        ax.semilogx(f / 1e9, -loss_db(s21_of_abcd(abcd_line(f, seg))), style, label=seg.name)
    ax.plot([F_NYQ / 1e9], [-LOSS_DB], "ko", ms=5)
    ax.annotate(f"{LOSS_DB:.1f} dB at 500 MHz", (F_NYQ / 1e9, -LOSS_DB),
                textcoords="offset points", xytext=(8, 6), fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title("Channel insertion loss, pad to pad", fontsize=10)
    ax.set_xlim(f[0] / 1e9, f[-1] / 1e9)
    ax.set_ylim(-40, 1)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", action="store_true", help=f"also write {PLOT_PATH}")
    ap.add_argument("--out", default=SPICE_PATH, help="netlist path")
    args = ap.parse_args(argv)
    with open(args.out, "w") as fh:
        fh.write(netlist())
    if args.plot:
        os.makedirs(os.path.dirname(PLOT_PATH), exist_ok=True)
        plot()
    f = np.array([F_NYQ])
    print(f"loss at 500 MHz: lines {loss_db(s21_line(f))[0]:.3f} dB,"
          f" ladder {loss_db(s21_model(f))[0]:.3f} dB; delay {DELAY * 1e9:.3f} ns;"
          f" cable factor {CABLE_FACTOR:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
