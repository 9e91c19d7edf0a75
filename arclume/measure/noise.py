"""Read noise after CDS, output-referred: an estimate from .noise, .ac, a transient and kT/C
(benches/noise.sp).

ngspice has no periodic noise analysis, so the read noise of the clocked channel is assembled from
pieces, each referred to OUT (architecture, read-noise table and Method R5). `.noise` never runs with
a switch closed (the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise); closed switches are
treated analytically. The terms are taken as uncorrelated and add in power, except the OTA's two,
which are combined with their correlation.

Front end (run with every switch open, spectra at node B, one per device):
  * the clamp CDS takes two samples of B's noise, at the clamp's opening and as S3 opens, T = 10 us
    apart; their difference has the power spectrum

        S_cds(f) = S(f) |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T) S(f),

    which doubles white noise and removes most 1/f noise below 1/T;
  * the clamp's sampled noise is kT/C_B of the capacitance it leaves on B;
  * the reset-release residue: the pixel's reset opens HOLD_S before the clamp does, and the CTIA
    has not quite settled what the release froze on PD. Freezing leaves PD off its settled level by
    delta, which moves CTO by -delta C_tot / C_fb as the loop settles, with the loop's time constant
    tau; the clamp keeps exp(-HOLD_S / tau) of it. delta's variance is the reset switch's kT/C_tot
    (C_tot: PD's capacitance with CTO an AC ground) and the amplifiers' noise at PD in the reset
    phase above 1/(2 pi T) (slower noise moves the reset and the integrate levels alike); at CTO,

        sigma^2 = kT C_tot / C_fb^2 + (C_tot / C_fb)^2 int_{1/(2 pi T)} S_PD,reset(f) df,

    referred to B by the follower and clamp's gain and to OUT by G_B. C_fb, C_tot, tau and the gain
    from CTO to B come from an .ac of the CTIA with 1 A into PD (deck run 7), S_PD,reset from
    .noise at PD with the pixel in reset, the closed reset switch left out (run 8);
  * both reach OUT with the gain G_B from B to OUT, measured by two transients of the real charge
    amplifier (difference of OUT over difference of B).

Charge amplifier (deck runs 3 to 6):
  * the OTA's short-circuit output noise current i_n(f) = onoise / |Z_o| of an ota alone, its output
    held through 100 ohm at the level it has in the phase (reset 1.30 V, dark 0.90 V);
  * Z_rs(f) = v(SUM) and Z_ro(f) = v(OUT) per ampere into OUT in the reset phase (S1, S3 closed),
    Z_a(f) = v(OUT) per ampere into OUT in the amplify phase (S2 closed), all from .ac of the real
    circuit;
  * charge conservation on SUM: the charge frozen as S3 opens, (C1 + Ctrim + Cp) v(SUM) +
    C2 (v(SUM) - v(OUT)), comes out on C2 once the loop holds SUM again, so

        OUT = Z_a i_n(t_read) - Z_f i_n(t_S3),  Z_f = Z_rs / beta - Z_ro,

    with 1/beta = (C1 + C2 + Ctrim + Cp)/C2 = Z_a / Z_rs at low frequency (both are 1/Gm times the
    phase's noise gain). Where S3 carries no current (Z_ro = Z_rs), Z_f = g_f Z_rs with the frozen
    gain g_f = (C1 + Ctrim + Cp)/C2 = 1/beta - 1. The two samples lie DT = 0.6 us apart; the
    combined spectrum is

        S_ota(f) = |i_a Z_a - i_r Z_f exp(-j 2 pi f DT)|^2,

    so slow noise appears once at OUT, as the stored offset does. Below F_FLAT, Z_a is replaced by
    Z_rs / beta: the deck's 1 Gohm leak (which gives SUM a DC path in the amplify phase's operating
    point) makes Z_a tend to Z_rs there, which the 0.4 us transfer never sees.
  * S1's kT/C on C1 and S3's kT/C on C2, sampled as S3 opens, referred to OUT by G_B (charge
    sqrt(kT C) over the feedback capacitance C1 / G_B);
  * the trim switches that hold the plates are closed as S3 opens: their kT/C on the trim capacitance
    Ctrim (63 units and the half unit) is frozen on SUM, referred by G_B Ctrim / C1;
  * S2 and the trim switches stay closed while OUT is read: their channel noise 4kT/gds (gds from the
    amplify phase's operating point) through their plate capacitance, referred by G_B C_plate / C1
    and shaped by the amplify loop, L(f) = Z_a(f) / Z_a(F_FLAT). The trim term is the rss of its
    frozen and held parts.
  * the gain's mode switches that a frame holds closed (noise_mode): in x4 (g4 = 1 in noise_cap.txt,
    where C1 already includes C1x) MG2 in series with C1x, as S2 with C1 (referred by G_B C1x / C1);
    in x2 MCL in series with CL on OUT, whose noise reaches OUT through the branch's admittance
    Y = j w CL / (1 + j w CL / gds) and the amplify phase's Z_a: |Y Z_a|^2 4kT/gds. The switches whose
    both ends sit on one capacitor's loop (MG1 in x2, MCX in x4) move no charge and have no term.

Usage, as a bench's post:

    python3 -m arclume.measure.noise [run folder]      (default $SIGNOFF_DIR)

It reads the deck's files there (FILES) and the temperature from $SIGNOFF_TEMP, and prints each term
and read_noise_uv in uV rms. A missing or garbled input is an error (exit 1).
"""

import math
import os
import re
import sys

import numpy as np

from arclume.measure.waveform import WaveformError, print_figures, read_wrdata

BOLTZMANN = 1.380649e-23        # J/K
ZERO_C = 273.15                 # K
CDS_INTERVAL = 10e-6            # s, clamp open to S3 open (the integration)
SAMPLE_GAP = 0.6e-6             # s, S3 open (SUM's charge frozen) to OUT read, 400 ns after S2 closes
F_FLAT = 10e3                   # Hz, lowest frequency at which the deck's SUM leak leaves Z_a alone
HOLD_S = 0.7e-6                 # s, the frame's clamp hold (HOLD_CYCLES = 7): pixel reset's release
                                # to the clamp's opening
F_CFB = 10e3                    # Hz, where the CTIA's transimpedance is 1/(j w C_fb)
F_CTOT = 10e6                   # Hz, where CTO is an AC ground and PD's impedance is 1/(j w C_tot)
F_GCB = 100e3                   # Hz, where the gain from CTO to B (follower, clamp) is taken

FILES = {
    "fe": "noise_fe.raw",           # front end: .noise at B, per device
    "cap": "noise_cap.txt",         # cb, c1, c2, cu, ch (F)
    "ota_rst": "noise_ota_rst.raw",  # ota alone, output held at the reset level: .noise, per device
    "ota_amp": "noise_ota_amp.raw",  # ... at the dark level
    "zo_rst": "noise_zo_rst.txt",   # ota alone: output impedance (ohm, complex), reset level
    "zo_amp": "noise_zo_amp.txt",   # ... dark level
    "zrs": "noise_zrs.txt",         # reset phase: v(SUM), v(OUT) per A into OUT
    "za": "noise_za.txt",           # amplify phase: v(OUT) per A into OUT
    "gds": "noise_gds.txt",         # on-conductances of S2 and the trim switches (S)
    "gain_p": "noise_gain_p.txt",   # transient with VCDS raised: b_p, out_p (V)
    "gain_m": "noise_gain_m.txt",   # transient with VCDS lowered: b_m, out_m (V)
    "ctia": "noise_ctia.txt",       # CTIA, integrate phase: v(PD), v(CTO), v(B) per A into PD
    "rst": "noise_rst.raw",         # front end with the pixel in reset: .noise at PD, per device
}

# Device paths of benches/noise.sp. The deck holds three parts; each spectrum keeps its own part's
# devices (the other parts are bench copies that the channel does not have).
PART_A = ("xpix2", "xcds2", "xamp", "xdac", "xcmp", "rc1", "rc2", "rc3", "rc4", "rcl2", "rcl2b",
          "rs1", "rs1b", "rs2", "rs2b", "rs3", "rs3b", "rsum", "rbdc2")
PART_O = ("xota_n", "rn")
# Replicas of the switches that a frame holds closed (S2, the trim plates' switches), biased as in
# the amplify phase, for their on-conductance: the drawn blocks are extracted, and their devices do
# not keep the schematic's names. Fully-on nfets: kept out of every spectrum.
PART_R = ("xrep_s2n", "xrep_s2p", "xrep_tu", "xrep_td", "xrep_g2n", "xrep_g2p", "xrep_cl")
OTA_DEVICES = ("xota_n", "xbias")          # the ota and its bias (VBN_OTA) from the bias bank

# Front-end devices grouped into the budget's terms (first match wins).
TERMS = (
    # M1, M2, the open reset TG and the anti-blooming device with its bias
    ("ctia", ("xpix.xm1", "xpix.xm2", "xpix.xm3", "xpix.xm4", "xpix.xmab", "xpix.xmda", "xpix.xmpa")),
    ("follower", ("xpix.xm5", "xpix.xm6", "xcds", "rw1", "rw2", "rw3", "rw4")),  # follower, sink, wire
    ("bias", ("xbias",)),                                           # the bias bank
)
OTHER_TERM = "refs"                                                 # reference source impedances
# The pixel's reset switch, closed in deck run 8: its noise is the analytic kT/C_tot.
CLOSED_RESET = ("xpix.xm3", "xpix.xm4")

# Plates that the trim switches hold in a frame at code 32: (gds name, plate in units of Cu, or
# "half" for the half unit).
TRIM_PLATES = (("gds_t5", 32), ("gds_t4", 16), ("gds_t3", 8), ("gds_t2", 4), ("gds_t1", 2),
               ("gds_t0", 1), ("gds_th", "half"))


class NoiseError(Exception):
    """An input of the noise estimate is missing, garbled, or inconsistent."""


# --- physics --------------------------------------------------------------------------------

def kelvin(temp_c):
    t = temp_c + ZERO_C
    if not t > 0:
        raise NoiseError(f"temperature {temp_c!r} C is below absolute zero")
    return t


def kt_over_c(capacitance, temp_c):
    """rms voltage (V) of kT/C sampled on `capacitance` (F) at `temp_c` (deg C)."""
    if not capacitance > 0:
        raise NoiseError(f"capacitance {capacitance!r} is not positive")
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance)


def cds_weight(freq, interval=CDS_INTERVAL):
    """|1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T); its mean, 2, above 100/T, where it oscillates
    faster than any spectrum of the deck changes."""
    freq = np.asarray(freq, dtype=float)
    exact = 4.0 * np.sin(np.pi * freq * interval) ** 2
    return np.where(freq * interval < 100.0, exact, 2.0)


def check_grid(freq, *arrays):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise NoiseError("the frequency grid must be a 1-D array of >= 2 points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be finite, positive and increasing")
    for a in arrays:
        a = np.asarray(a)
        if a.shape != freq.shape:
            raise NoiseError("a spectrum does not match the frequency grid")
        if not np.all(np.isfinite(a)):
            raise NoiseError("a spectrum or a transfer is not finite")
    return freq


def fine_grid(freq, points=200_000):
    return np.geomspace(freq[0], freq[-1], points)


def loglog(freq, y, fine):
    """Non-negative y interpolated log-log from freq onto fine."""
    tiny = 1e-60
    return np.exp(np.interp(np.log(fine), np.log(freq), np.log(np.asarray(y, float) + tiny))) - tiny


def semilog(freq, y, fine):
    """y (real or complex) interpolated linearly in log f."""
    y = np.asarray(y)
    if np.iscomplexobj(y):
        return semilog(freq, y.real, fine) + 1j * semilog(freq, y.imag, fine)
    return np.interp(np.log(fine), np.log(freq), y)


def cds_rms(freq, density, interval=CDS_INTERVAL, points=200_000):
    """rms (V) of the difference of two samples `interval` apart of a noise whose spectral density
    `density` (V/sqrt(Hz), one-sided) is given at the log-spaced frequencies `freq` (Hz).
    The power spectrum is interpolated log-log onto a fine grid and integrated with the CDS weight."""
    freq = check_grid(freq, density)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    fine = fine_grid(freq, points)
    power = loglog(freq, density ** 2, fine)
    return math.sqrt(np.trapezoid(np.maximum(power, 0.0) * cds_weight(fine, interval), fine))


def ota_noise(freq, i_rst, i_amp, z_rs, z_ro, z_a, gap=SAMPLE_GAP, f_flat=F_FLAT, points=200_000):
    """The OTA's noise at OUT (V rms): {frozen, transfer, combined} and 1/beta.

    i_rst, i_amp: short-circuit output noise current density (A/sqrt(Hz)) of the OTA at the reset and
    the dark level; z_rs, z_ro: v(SUM), v(OUT) per A into OUT, reset phase; z_a: v(OUT) per A into
    OUT, amplify phase (complex, ohm). See the module's text for the formula."""
    freq = check_grid(freq, i_rst, i_amp, z_rs, z_ro, z_a)
    i_rst, i_amp = np.asarray(i_rst, float), np.asarray(i_amp, float)
    if np.any(i_rst < 0) or np.any(i_amp < 0):
        raise NoiseError("a noise current density is negative")
    z_rs, z_ro, z_a = (np.asarray(z, complex) for z in (z_rs, z_ro, z_a))
    k = int(np.searchsorted(freq, f_flat))
    if k >= freq.size:
        raise NoiseError(f"the grid ends below {f_flat} Hz")
    beta_inv = float((z_a[k] / z_rs[k]).real)
    if not beta_inv > 1.0:
        raise NoiseError(f"1/beta = {beta_inv:.4g} from Z_a/Z_rs is not above 1: wrong phase or sign")
    g_frozen = beta_inv - 1.0
    z_a = np.where(freq < freq[k], beta_inv * z_rs, z_a)
    fine = fine_grid(freq, points)
    ir, ia = np.sqrt(loglog(freq, i_rst ** 2, fine)), np.sqrt(loglog(freq, i_amp ** 2, fine))
    zf, za = semilog(freq, beta_inv * z_rs - z_ro, fine), semilog(freq, z_a, fine)
    frozen = ir * zf
    transfer = ia * za
    combined = np.abs(transfer - frozen * np.exp(-2j * np.pi * fine * gap)) ** 2
    return {
        "frozen": math.sqrt(np.trapezoid(np.abs(frozen) ** 2, fine)),
        "transfer": math.sqrt(np.trapezoid(np.abs(transfer) ** 2, fine)),
        "combined": math.sqrt(np.trapezoid(combined, fine)),
        "beta_inv": beta_inv,
        "g_frozen": g_frozen,
        "z_a": z_a,
        "k_flat": k,
    }


def held_switch_rms(freq, z_a_used, k_flat, gds, gain, temp_c, points=200_000):
    """rms (V) at OUT of a closed switch's channel noise 4kT/gds in series with a plate that reaches
    OUT with the gain `gain`, shaped by the amplify loop L(f) = Z_a(f) / Z_a(F_FLAT)."""
    if not gds > 0:
        raise NoiseError(f"switch conductance {gds!r} is not positive")
    freq = check_grid(freq, z_a_used)
    shape = np.abs(np.asarray(z_a_used, complex) / z_a_used[k_flat]) ** 2
    fine = fine_grid(freq, points)
    power = 4 * BOLTZMANN * kelvin(temp_c) / gds * gain ** 2 * loglog(freq, shape, fine)
    return math.sqrt(np.trapezoid(power, fine))


def branch_switch_rms(freq, z_a_used, cap, gds, temp_c, points=200_000):
    """rms (V) at OUT of a closed switch's channel noise 4kT/gds in series with a capacitor `cap` from
    OUT to a quiet node: v_out = v_n Y Z_a with Y = j w C / (1 + j w C / gds), the branch's
    admittance, and Z_a the impedance at OUT (which includes the branch)."""
    if not gds > 0:
        raise NoiseError(f"switch conductance {gds!r} is not positive")
    if not cap > 0:
        raise NoiseError(f"capacitance {cap!r} is not positive")
    freq = check_grid(freq, z_a_used)
    w = 2 * np.pi * freq
    y = 1j * w * cap / (1 + 1j * w * cap / gds)
    fine = fine_grid(freq, points)
    shape = loglog(freq, np.abs(y * np.asarray(z_a_used, complex)) ** 2, fine)
    return math.sqrt(np.trapezoid(4 * BOLTZMANN * kelvin(temp_c) / gds * shape, fine))


def gain_b_to_out(b_p, out_p, b_m, out_m):
    """Gain from B to OUT from two transients: difference of OUT over difference of B (either order)."""
    values = (b_p, out_p, b_m, out_m)
    if not all(math.isfinite(v) for v in values):
        raise NoiseError("a transient level is not finite")
    if abs(b_p - b_m) < 1e-4:
        raise NoiseError(f"B moved by {abs(b_p - b_m):.3g} V between the transients: no gain to take")
    gain = (out_p - out_m) / (b_p - b_m)
    if not 0.5 < gain < 10:
        raise NoiseError(f"gain from B to OUT {gain:.4g} is outside 0.5..10: sign or transfer broken")
    return gain


def ctia_loop(freq, z_pd, z_cto, z_b):
    """The CTIA in its integrate phase from v(PD), v(CTO), v(B) per ampere into PD (complex, on the
    grid `freq`): {c_fb, c_tot (F), tau (s), g_cb}. CTO = -I / (j w C_fb) / (1 + j w tau) below
    the loop's crossing; tau is taken where that falls 3 dB below 1 / (w C_fb)."""
    freq = check_grid(freq, z_pd, z_cto, z_b)
    z_pd, z_cto, z_b = (np.asarray(z, complex) for z in (z_pd, z_cto, z_b))
    k = int(np.argmin(np.abs(np.log(freq / F_CFB))))
    w = 2 * np.pi * freq
    phase = np.degrees(np.angle(z_cto[k]))
    if not 70.0 < phase < 110.0:
        raise NoiseError(f"v(CTO) per A into PD has phase {phase:.1f} deg at {freq[k]:.3g} Hz, not "
                         "+90: the CTIA does not integrate there")
    c_fb = 1.0 / (w[k] * abs(z_cto[k]))
    norm = np.abs(z_cto * w * c_fb)             # 1 / |1 + j w tau| above the leak's corner
    below = np.nonzero((freq > freq[k]) & (norm < 1 / np.sqrt(2)))[0]
    if len(below) == 0:
        raise NoiseError("the CTIA's transimpedance never falls 3 dB below 1/(w C_fb)")
    j = int(below[0])
    x = (np.log(norm[j - 1]) - np.log(1 / np.sqrt(2))) / (np.log(norm[j - 1]) - np.log(norm[j]))
    f3 = float(np.exp(np.log(freq[j - 1]) + x * (np.log(freq[j]) - np.log(freq[j - 1]))))
    kt = int(np.argmin(np.abs(np.log(freq / F_CTOT))))
    c_tot = 1.0 / (w[kt] * abs(z_pd[kt]))
    kb = int(np.argmin(np.abs(np.log(freq / F_GCB))))
    g_cb = float(abs(z_b[kb] / z_cto[kb]))
    if not c_tot > c_fb > 0:
        raise NoiseError(f"C_tot {c_tot:.3g} F is not above C_fb {c_fb:.3g} F")
    if not 0.5 < g_cb < 1.1:
        raise NoiseError(f"gain from CTO to B {g_cb:.4g} is outside 0.5..1.1")
    return {"c_fb": c_fb, "c_tot": c_tot, "tau": 1 / (2 * np.pi * f3), "g_cb": g_cb}


def reset_residue(freq, pd_reset, loop, temp_c, hold=HOLD_S, interval=CDS_INTERVAL):
    """The reset-release residue at B (V rms) and what it is made of: {frozen_cto, residue_b,
    decay}. pd_reset: the amplifiers' noise density at PD with the pixel in reset (V/sqrt(Hz));
    loop: ctia_loop's figures."""
    freq = check_grid(freq, pd_reset)
    pd_reset = np.asarray(pd_reset, dtype=float)
    if np.any(pd_reset < 0):
        raise NoiseError("a noise density is negative")
    ratio = loop["c_tot"] / loop["c_fb"]
    fine = fine_grid(freq)
    power = loglog(freq, pd_reset ** 2, fine)
    amp = np.trapezoid(np.where(fine >= 1 / (2 * np.pi * interval), power, 0.0), fine)
    switch = BOLTZMANN * kelvin(temp_c) * loop["c_tot"] / loop["c_fb"] ** 2
    frozen = math.sqrt(switch + ratio ** 2 * amp)
    decay = math.exp(-hold / loop["tau"])
    return {"frozen_cto": frozen, "residue_b": loop["g_cb"] * decay * frozen, "decay": decay}


# --- files ----------------------------------------------------------------------------------

def read_ascii_raw(path):
    """Return (frequency, {vector name: values}) from an ngspice ascii raw file of real vectors.
    Values may be nan (a closed switch's negative noise); the caller decides what it may ignore."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such noise file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    header = {}
    i = 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        key, _, value = lines[i].partition(":")
        header[key.strip()] = value.strip()
        i += 1
    try:
        nvars = int(header["No. Variables"])
        npoints = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ngspice ascii raw file (no variable or point count)") from None
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex vectors; a noise spectrum is real")
    names = []
    for line in lines[i + 1:i + 1 + nvars]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    if len(names) != nvars:
        raise NoiseError(f"{path}: {len(names)} variable lines, expected {nvars}")
    i += 1 + nvars
    if i >= len(lines) or lines[i].strip() != "Values:":
        raise NoiseError(f"{path}: no 'Values:' section after {nvars} variables")
    tokens = " ".join(lines[i + 1:]).split()
    if len(tokens) != npoints * (nvars + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {npoints} points of {nvars} values")
    try:
        table = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)[:, 1:]
    except ValueError as exc:
        raise NoiseError(f"{path}: not a number ({exc})") from None
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first vector is '{names[0]}', not frequency")
    vectors = {name: table[:, k] for k, name in enumerate(names)}
    return vectors.pop("frequency"), vectors


def in_part(path, names):
    """True when the device path is one of `names` or lies inside one of those instances."""
    return any(path == n or path.startswith(n + ".") for n in names)


def device_spectra(vectors, keep=None, drop=()):
    """{device path: output noise density} from ngspice's per-device noise vectors: each device's
    total (its parts, such as '.1overf' or '_thermal', are dropped), checked against onoise_spectrum.
    A device that is not finite (the kit's closed nfet) is allowed only in `drop`; the finite devices
    must add up to onoise_spectrum, so such a device is also negligible at this output. Returns the
    devices in `keep` (all when None) and not in `drop`."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum in the noise file")
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    totals = [n for n in names
              if not any(n != m and (n.startswith(m + ".") or n.startswith(m + "_")) for m in names)]
    if not totals:
        raise NoiseError("no per-device noise vectors: run .noise with a points-per-summary argument")
    total = vectors["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(total)):
        raise NoiseError("onoise_spectrum is not finite")
    spectra, power = {}, 0.0
    for n in totals:
        path = re.sub(r"^onoise[._]", "", n)
        path = re.sub(r"^m\.", "", path)
        path = re.sub(r"\.msky130_fd_pr__\w+$", "", path)
        density = vectors[n]
        if not np.all(np.isfinite(density)):
            if in_part(path, drop):
                continue
            raise NoiseError(f"device {path} has a non-finite noise density (a closed switch?)")
        power = power + density ** 2
        if (keep is None or in_part(path, keep)) and not in_part(path, drop):
            spectra[path] = density
    if np.any(np.abs(power - total) > 0.02 * total + 1e-40):
        raise NoiseError("the devices' noise does not add up to onoise_spectrum")
    if not spectra:
        raise NoiseError("no device of the measured part in the noise file")
    return spectra


def group_terms(spectra, terms=TERMS, other=OTHER_TERM):
    """{term: output noise density} adding each device's power into the first term it matches."""
    grouped = {}
    for path, density in spectra.items():
        name = next((t for t, prefixes in terms if in_part(path, prefixes)), other)
        grouped[name] = grouped.get(name, 0.0) + density ** 2
    for name, _ in terms:
        if name not in grouped:
            raise NoiseError(f"no device of term '{name}' in the noise file")
    return {name: np.sqrt(p) for name, p in grouped.items()}


def read_scalar(path, name):
    """The number printed as 'name = number' in a small file the deck wrote with print."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as fh:
        for line in fh:
            key, sep, value = line.partition("=")
            if sep and key.strip().lower() == name.lower():
                try:
                    number = float(value.split()[0])
                except (ValueError, IndexError):
                    raise NoiseError(f"{path}: '{name}' is not a number") from None
                if not math.isfinite(number):
                    raise NoiseError(f"{path}: '{name}' is not finite")
                return number
    raise NoiseError(f"{path}: no '{name} = ...' line")


def read_table(path, columns):
    """(frequency, [column arrays]) from a wrdata file (wr_singlescale, wr_vecnames) whose header is
    'frequency' and then `columns`."""
    try:
        table = read_wrdata(path, scale="frequency")
    except WaveformError as exc:
        raise NoiseError(str(exc)) from None
    want = ["frequency"] + [c.lower() for c in columns]
    if list(table) != want:
        raise NoiseError(f"{path}: header {list(table)}, expected {want}")
    return table["frequency"], [table[c.lower()] for c in columns]


def read_complex(path, stems, freq):
    """Complex transfers written as <stem>_re, <stem>_im for each of `stems`, on the grid `freq`."""
    columns = [f"{stem}_{part}" for stem in stems for part in ("re", "im")]
    f, data = read_table(path, columns)
    if f.shape != freq.shape or np.any(np.abs(f / freq - 1) > 1e-6):
        raise NoiseError(f"{path}: its frequencies are not the noise runs' grid")
    return [data[2 * k] + 1j * data[2 * k + 1] for k in range(len(stems))]


def output_current(folder, key, zo_key, freq):
    """The ota's short-circuit output noise current density (A/sqrt(Hz)) from its .noise and Z_o."""
    f, vectors = read_ascii_raw(os.path.join(folder, FILES[key]))
    if f.shape != freq.shape or np.any(np.abs(f / freq - 1) > 1e-6):
        raise NoiseError(f"{FILES[key]}: its frequencies are not the front end's grid")
    spectra = device_spectra(vectors, keep=OTA_DEVICES, drop=PART_A + PART_R)
    power = sum(d ** 2 for d in spectra.values())
    z_o, = read_complex(os.path.join(folder, FILES[zo_key]), ["zo"], freq)
    if np.any(np.abs(z_o) <= 0):
        raise NoiseError(f"{FILES[zo_key]}: zero output impedance")
    return np.sqrt(power) / np.abs(z_o)


# --- the estimate ---------------------------------------------------------------------------

def read_noise(freq, fe_at_b, c_b, gain, temp_c, amp_terms):
    """Terms and total, uV rms at OUT. fe_at_b: {term: density at B}; c_b: F; gain: B to OUT;
    amp_terms: {name: V rms at OUT} of terms already referred to OUT (the charge amplifier's and the
    reset-release residue)."""
    figures = {}
    for name, density in fe_at_b.items():
        figures[f"noise_{name}_uv"] = 1e6 * gain * cds_rms(freq, density)
    figures["noise_clamp_uv"] = 1e6 * gain * kt_over_c(c_b, temp_c)
    for name, value in amp_terms.items():
        figures[f"noise_{name}_uv"] = 1e6 * value
    figures["read_noise_uv"] = math.sqrt(sum(v ** 2 for v in figures.values()))
    return figures


def amplifier_terms(folder, freq, caps, gain, temp_c):
    """The charge amplifier's terms at OUT (V rms) and the figures that describe them."""
    i_r = output_current(folder, "ota_rst", "zo_rst", freq)
    i_a = output_current(folder, "ota_amp", "zo_amp", freq)
    z_rs, z_ro = read_complex(os.path.join(folder, FILES["zrs"]), ["zrs", "zro"], freq)
    z_a, = read_complex(os.path.join(folder, FILES["za"]), ["za"], freq)
    ota = ota_noise(freq, i_r, i_a, z_rs, z_ro, z_a)
    gds_path = os.path.join(folder, FILES["gds"])
    c1, c2, cu, ch = caps["c1"], caps["c2"], caps["cu"], caps["ch"]
    s2 = held_switch_rms(freq, ota["z_a"], ota["k_flat"], read_scalar(gds_path, "gds_s2"), gain,
                         temp_c)
    c_trim = sum(ch if units == "half" else units * cu for _, units in TRIM_PLATES)
    trim_power = (gain * c_trim / c1 * kt_over_c(c_trim, temp_c)) ** 2       # frozen as S3 opens
    for name, units in TRIM_PLATES:
        plate = ch if units == "half" else units * cu
        trim_power += held_switch_rms(freq, ota["z_a"], ota["k_flat"], read_scalar(gds_path, name),
                                      gain * plate / c1, temp_c) ** 2
    if caps["g4"] > 0.5:        # x4: MG2 holds C1x (half of C1) on c1l
        c1x = caps["c1x"]
        mode = held_switch_rms(freq, ota["z_a"], ota["k_flat"], read_scalar(gds_path, "gds_g2"),
                               gain * c1x / c1, temp_c)
    else:                       # x2: MCL holds CL's plate on AVSS
        mode = branch_switch_rms(freq, ota["z_a"], caps["ccl"], read_scalar(gds_path, "gds_cl"), temp_c)
    terms = {
        "ota": ota["combined"],
        "s1": gain * kt_over_c(c1, temp_c),
        "s3": gain * c2 / c1 * kt_over_c(c2, temp_c),
        "s2": s2,
        "trim": math.sqrt(trim_power),
        "mode": mode,
    }
    parts = {"noise_ota_frozen_uv": 1e6 * ota["frozen"],
             "noise_ota_transfer_uv": 1e6 * ota["transfer"],
             "beta_inv": ota["beta_inv"], "g_frozen": ota["g_frozen"]}
    return terms, parts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise NoiseError("SIGNOFF_TEMP is not set: the temperature of kT/C is unknown")
        try:
            temp_c = float(temp)
        except ValueError:
            raise NoiseError(f"SIGNOFF_TEMP '{temp}' is not a number") from None
        freq, vectors = read_ascii_raw(os.path.join(folder, FILES["fe"]))
        freq = check_grid(freq)
        fe = group_terms(device_spectra(vectors, drop=PART_A + PART_O + PART_R))
        cap_path = os.path.join(folder, FILES["cap"])
        caps = {n: read_scalar(cap_path, n) for n in ("cb", "c1", "c2", "cu", "ch", "ccl", "c1x")}
        for n, c in caps.items():
            if not 0 < c < 1e-9:
                raise NoiseError(f"{FILES['cap']}: {n} = {c!r} F is not a capacitance of this deck")
        caps["g4"] = read_scalar(cap_path, "g4")
        if caps["g4"] not in (0.0, 1.0):
            raise NoiseError(f"{FILES['cap']}: g4 = {caps['g4']!r}, not 0 (x2) or 1 (x4)")
        gain = gain_b_to_out(read_scalar(os.path.join(folder, FILES["gain_p"]), "b_p"),
                             read_scalar(os.path.join(folder, FILES["gain_p"]), "out_p"),
                             read_scalar(os.path.join(folder, FILES["gain_m"]), "b_m"),
                             read_scalar(os.path.join(folder, FILES["gain_m"]), "out_m"))
        amp, parts = amplifier_terms(folder, freq, caps, gain, temp_c)
        z_pd, z_cto, z_b = read_complex(os.path.join(folder, FILES["ctia"]), ["pd", "cto", "b"], freq)
        loop = ctia_loop(freq, z_pd, z_cto, z_b)
        f_rst, v_rst = read_ascii_raw(os.path.join(folder, FILES["rst"]))
        if f_rst.shape != freq.shape or np.any(np.abs(f_rst / freq - 1) > 1e-6):
            raise NoiseError(f"{FILES['rst']}: its frequencies are not the front end's grid")
        pd_rst = device_spectra(v_rst, drop=PART_A + PART_O + PART_R + CLOSED_RESET)
        residue = reset_residue(freq, np.sqrt(sum(d ** 2 for d in pd_rst.values())), loop, temp_c)
        amp["reset"] = gain * residue["residue_b"]
        figures = read_noise(freq, fe, caps["cb"], gain, temp_c, amp)
    except NoiseError as exc:
        print(f"noise: {exc}", file=sys.stderr)
        return 1
    print(f"noise_temp_c = {temp_c:.6g}")
    print(f"gain4 = {caps['g4']:.0f}")
    print(f"c_b_pf = {caps['cb'] * 1e12:.6g}")
    print(f"c1_pf = {caps['c1'] * 1e12:.6g}")
    print(f"c2_pf = {caps['c2'] * 1e12:.6g}")
    print(f"gain_b_out = {gain:.6g}")
    print(f"beta_inv = {parts['beta_inv']:.6g}")
    print(f"gain_frozen = {parts['g_frozen']:.6g}")
    print(f"noise_ota_frozen_uv = {parts['noise_ota_frozen_uv']:.6g}")
    print(f"noise_ota_transfer_uv = {parts['noise_ota_transfer_uv']:.6g}")
    print(f"ctia_cfb_ff = {loop['c_fb'] * 1e15:.6g}")
    print(f"ctia_ctot_ff = {loop['c_tot'] * 1e15:.6g}")
    print(f"ctia_tau_us = {loop['tau'] * 1e6:.6g}")
    print(f"gain_cto_b = {loop['g_cb']:.6g}")
    print(f"reset_frozen_cto_uv = {residue['frozen_cto'] * 1e6:.6g}")
    print(f"reset_decay = {residue['decay']:.6g}")
    print_figures(figures)
    print("noise: an estimate (.noise with switches open, .ac, two transients, kT/C of closed "
          "switches); noise_ota_uv is frozen and transfer combined with their correlation",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
