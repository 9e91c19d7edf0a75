"""Known answers of the read-noise estimate (arclume/measure/noise.py)."""

import math

import numpy as np
import pytest

from arclume.measure import noise

FREQ = np.geomspace(1.0, 1e9, 181)          # the deck's grid: dec 20 from 1 Hz to 1 GHz
KT85 = noise.BOLTZMANN * (85 + noise.ZERO_C)


def pole(f, fc):
    return 1.0 / (1.0 + 1j * f / fc)


def pole_power_integral(fc, fmax=1e9):
    """Integral over 0..fmax of 1/(1 + (f/fc)^2): fc atan(fmax/fc) (the grid starts at 1 Hz, which
    leaves out fc * atan(1/fc) ~ 1 Hz: below the tests' tolerances)."""
    return fc * math.atan(fmax / fc)


# --- kT/C and the CDS weight ----------------------------------------------------------------

def test_kt_over_c_of_9pf_at_27c():
    # kT/C of 9 pF at 27 C is 21.4 uV rms
    assert noise.kt_over_c(9e-12, 27.0) * 1e6 == pytest.approx(21.45, abs=0.05)


def test_kt_over_c_scales_with_temperature_and_capacitance():
    assert noise.kt_over_c(9e-12, 85.0) / noise.kt_over_c(9e-12, 27.0) == pytest.approx(
        math.sqrt(358.15 / 300.15), rel=1e-9)
    assert noise.kt_over_c(4.5e-12, 27.0) / noise.kt_over_c(9e-12, 27.0) == pytest.approx(
        math.sqrt(2), rel=1e-9)


def test_cds_doubles_white_noise_power():
    # white noise through one pole at 1 MHz (>> 1/T): variance S0 * pi/2 * fc; CDS doubles it
    s0, fc = 100e-9, 1e6
    density = s0 / np.sqrt(1 + (FREQ / fc) ** 2)
    single = s0 * math.sqrt(math.pi / 2 * fc)
    assert noise.cds_rms(FREQ, density) == pytest.approx(math.sqrt(2) * single, rel=0.01)


def test_cds_removes_slow_noise():
    # a pole at 100 Hz (<< 1/T = 100 kHz): CDS keeps ~ sqrt(2 pi fc T) of the difference
    s0, fc = 1e-6, 100.0
    density = s0 / np.sqrt(1 + (FREQ / fc) ** 2)
    single = s0 * math.sqrt(math.pi / 2 * fc)
    expected = math.sqrt(2) * single * math.sqrt(2 * math.pi * fc * noise.CDS_INTERVAL)
    assert noise.cds_rms(FREQ, density) == pytest.approx(expected, rel=0.02)


def test_cds_of_flicker_noise_against_direct_integration():
    # 1/f density k/sqrt(f) up to 10 MHz, summed directly on a fine linear grid
    k = 1e-6
    density = k / np.sqrt(FREQ) * (FREQ <= 1e7) + 1e-30
    f = np.linspace(1.0, 1e7, 4_000_001)
    direct = math.sqrt(np.trapezoid(k ** 2 / f * 4 * np.sin(np.pi * f * 10e-6) ** 2, f))
    assert noise.cds_rms(FREQ, density) == pytest.approx(direct, rel=0.03)


# --- the OTA's frozen and transfer noise ----------------------------------------------------

GM = 1 / 3000.0          # S
BETA_INV = 4.0
F_RST, F_AMP = 30e6, 10e6


def loops(f=FREQ):
    z_rs = pole(f, F_RST) / GM
    z_a = BETA_INV * pole(f, F_AMP) / GM
    return z_rs, z_rs.copy(), z_a


def test_white_ota_noise_frozen_and_transfer_add_in_power():
    i0 = 5e-12
    white = np.full_like(FREQ, i0)
    z_rs, z_ro, z_a = loops()
    out = noise.ota_noise(FREQ, white, white, z_rs, z_ro, z_a)
    frozen = i0 / GM * (BETA_INV - 1) * math.sqrt(pole_power_integral(F_RST))
    transfer = i0 / GM * BETA_INV * math.sqrt(pole_power_integral(F_AMP))
    assert out["beta_inv"] == pytest.approx(BETA_INV, rel=1e-3)
    assert out["g_frozen"] == pytest.approx(BETA_INV - 1, rel=1e-3)
    assert out["frozen"] == pytest.approx(frozen, rel=0.01)
    assert out["transfer"] == pytest.approx(transfer, rel=0.01)
    # samples 0.6 us apart of noise with ~10 ns memory: uncorrelated
    assert out["combined"] == pytest.approx(math.hypot(frozen, transfer), rel=0.01)


def test_slow_ota_noise_appears_once():
    # a pole at 100 Hz: the same value at both samples, so OUT = (1/beta - (1/beta - 1)) e = e
    i0, fc = 1e-9, 100.0
    slow = i0 / np.sqrt(1 + (FREQ / fc) ** 2)
    z_rs, z_ro, z_a = loops()
    out = noise.ota_noise(FREQ, slow, slow, z_rs, z_ro, z_a)
    once = i0 / GM * math.sqrt(pole_power_integral(fc))
    assert out["combined"] == pytest.approx(once, rel=0.03)
    assert out["frozen"] == pytest.approx((BETA_INV - 1) * once, rel=0.03)
    assert out["transfer"] == pytest.approx(BETA_INV * once, rel=0.03)


def test_voltage_across_s3_is_frozen_on_c2():
    # with Z_ro = 0 (OUT held, all the OTA's current through S3), the frozen part is Z_rs / beta
    i0 = 5e-12
    white = np.full_like(FREQ, i0)
    z_rs, _, z_a = loops()
    z_ro = np.where(FREQ < 1e3, z_rs, 0)          # keeps the low-frequency ratio that sets beta
    out = noise.ota_noise(FREQ, white, white, z_rs, z_ro, z_a)
    assert out["frozen"] == pytest.approx(
        i0 / GM * BETA_INV * math.sqrt(pole_power_integral(F_RST)), rel=0.01)


def test_the_amplify_leak_below_f_flat_is_replaced():
    # the deck's 1 Gohm makes Z_a tend to Z_rs below ~100 Hz; the result must not see it
    i0, fc = 1e-9, 300.0
    slow = i0 / np.sqrt(1 + (FREQ / fc) ** 2)
    z_rs, z_ro, z_a = loops()
    leaky = np.where(FREQ < 1e3, z_rs, z_a)
    clean = noise.ota_noise(FREQ, slow, slow, z_rs, z_ro, z_a)
    with_leak = noise.ota_noise(FREQ, slow, slow, z_rs, z_ro, leaky)
    assert with_leak["combined"] == pytest.approx(clean["combined"], rel=1e-6)


def test_swapped_phases_fail():
    white = np.full_like(FREQ, 5e-12)
    z_rs, z_ro, z_a = loops()
    with pytest.raises(noise.NoiseError):
        noise.ota_noise(FREQ, white, white, z_a, z_ro, z_rs)          # 1/beta = 1/4
    with pytest.raises(noise.NoiseError):
        noise.ota_noise(FREQ, white, white, z_rs, z_ro, -z_a)         # sign lost


def test_held_switch_through_the_amplify_loop():
    z_a = BETA_INV * pole(FREQ, F_AMP) / GM
    k = int(np.searchsorted(FREQ, noise.F_FLAT))
    gds, gain = 1e-3, 2.0
    got = noise.held_switch_rms(FREQ, z_a, k, gds, gain, 85.0)
    expected = math.sqrt(4 * KT85 / gds * gain ** 2 * pole_power_integral(F_AMP))
    assert got == pytest.approx(expected, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.held_switch_rms(FREQ, z_a, k, 0.0, gain, 85.0)


def test_switch_in_series_with_a_load_capacitor_is_kt_over_c_of_the_loop():
    # OUT with C0 to ground and the branch (switch 1/gds, CL): the loop's kT/C, Cs = CL C0 / (CL + C0),
    # reaches OUT as q / C0; the grid's 1 GHz top leaves out the part above it
    c0, cl, gds = 1e-12, 1e-12, 1e-4
    w = 2 * np.pi * FREQ
    y_branch = 1j * w * cl / (1 + 1j * w * cl / gds)
    z_a = 1 / (1j * w * c0 + y_branch)
    got = noise.branch_switch_rms(FREQ, z_a, cl, gds, 85.0)
    cs = cl * c0 / (cl + c0)
    fp = gds / (2 * np.pi * cs)
    expected = math.sqrt(KT85 * cs / c0 ** 2 * (2 / math.pi) * math.atan(1e9 / fp))
    assert got == pytest.approx(expected, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.branch_switch_rms(FREQ, z_a, cl, 0.0, 85.0)


# --- the gain from B to OUT -----------------------------------------------------------------

def test_gain_from_two_transients_in_either_order():
    assert noise.gain_b_to_out(1.12, 0.9736, 1.08, 0.8989) == pytest.approx(1.8675, rel=1e-4)
    assert noise.gain_b_to_out(1.08, 0.8989, 1.12, 0.9736) == pytest.approx(1.8675, rel=1e-4)


def test_gain_that_cannot_be_taken_fails():
    with pytest.raises(noise.NoiseError):
        noise.gain_b_to_out(1.10, 0.95, 1.10, 0.90)         # B did not move
    with pytest.raises(noise.NoiseError):
        noise.gain_b_to_out(1.12, 0.8989, 1.08, 0.9736)     # OUT moved the wrong way
    with pytest.raises(noise.NoiseError):
        noise.gain_b_to_out(1.12, float("nan"), 1.08, 0.9)


# --- the CTIA and the reset-release residue ------------------------------------------------

C_FB, C_TOT, TAU, G_CB = 60e-15, 240e-15, 0.3e-6, 0.9


def ctia(f=FREQ, c_fb=C_FB, c_tot=C_TOT, tau=TAU, g_cb=G_CB):
    """v(PD), v(CTO), v(B) per A into PD of a one-pole CTIA."""
    w = 2 * np.pi * np.asarray(f)
    z_cto = -1 / (1j * w * c_fb) / (1 + 1j * w * tau)
    return 1 / (1j * w * c_tot), z_cto, g_cb * z_cto


@pytest.mark.parametrize("tau", [0.2e-6, 0.45e-6])
def test_ctia_loop_known_answer(tau):
    loop = noise.ctia_loop(FREQ, *ctia(tau=tau))
    assert loop["c_fb"] == pytest.approx(C_FB, rel=0.01)
    assert loop["c_tot"] == pytest.approx(C_TOT, rel=1e-6)
    assert loop["tau"] == pytest.approx(tau, rel=0.01)
    assert loop["g_cb"] == pytest.approx(G_CB, rel=1e-6)


def test_ctia_that_does_not_integrate_fails():
    z_pd, z_cto, z_b = ctia()
    with pytest.raises(noise.NoiseError):
        noise.ctia_loop(FREQ, z_pd, -z_cto, z_b)                  # sign lost: -90 deg
    with pytest.raises(noise.NoiseError):
        noise.ctia_loop(FREQ, z_pd, np.full_like(z_cto, 1e6), z_b)  # a resistor, not an integrator
    with pytest.raises(noise.NoiseError):
        noise.ctia_loop(FREQ, *ctia(c_tot=30e-15))                # PD smaller than the feedback
    with pytest.raises(noise.NoiseError):
        noise.ctia_loop(FREQ, *ctia(g_cb=2.0))                    # no follower and clamp gives 2


def test_reset_residue_known_answer():
    # the amplifiers: white 50 nV/sqrt(Hz) through a pole at 2 MHz, counted above 1/(2 pi T)
    fc, d0 = 2e6, 50e-9
    density = d0 / np.sqrt(1 + (FREQ / fc) ** 2)
    loop = {"c_fb": C_FB, "c_tot": C_TOT, "tau": TAU, "g_cb": G_CB}
    got = noise.reset_residue(FREQ, density, loop, 85.0)
    f_lo = 1 / (2 * math.pi * noise.CDS_INTERVAL)
    amp = d0 ** 2 * fc * (math.atan(1e9 / fc) - math.atan(f_lo / fc))
    frozen = math.sqrt(KT85 * C_TOT / C_FB ** 2 + (C_TOT / C_FB) ** 2 * amp)
    assert got["frozen_cto"] == pytest.approx(frozen, rel=0.01)
    assert got["decay"] == pytest.approx(math.exp(-noise.HOLD_S / TAU), rel=1e-9)
    assert got["residue_b"] == pytest.approx(G_CB * math.exp(-noise.HOLD_S / TAU) * frozen,
                                             rel=0.01)
    # no amplifier noise: the switch's kT/C_tot alone, 524 uV at CTO for 240 fF on 60 fF at 85 C
    quiet = noise.reset_residue(FREQ, np.zeros_like(FREQ), loop, 85.0)
    assert quiet["frozen_cto"] * 1e6 == pytest.approx(
        1e6 * math.sqrt(KT85 * C_TOT) / C_FB, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.reset_residue(FREQ, -density, loop, 85.0)


# --- terms and total ------------------------------------------------------------------------

def test_gain_and_terms_add_in_power():
    density = np.full_like(FREQ, 10e-9) / np.sqrt(1 + (FREQ / 1e6) ** 2)
    figs = noise.read_noise(FREQ, {"ctia": density, "follower": 2 * density}, 9e-12, 1.5, 27.0,
                            {"ota": 300e-6, "s1": 100e-6})
    one = 1e6 * 1.5 * noise.cds_rms(FREQ, density)
    assert figs["noise_ctia_uv"] == pytest.approx(one, rel=1e-9)
    assert figs["noise_follower_uv"] == pytest.approx(2 * one, rel=1e-9)
    assert figs["noise_clamp_uv"] == pytest.approx(1.5 * 21.45, abs=0.1)
    assert figs["noise_ota_uv"] == pytest.approx(300.0)
    total = math.sqrt(5 * one ** 2 + figs["noise_clamp_uv"] ** 2 + 300.0 ** 2 + 100.0 ** 2)
    assert figs["read_noise_uv"] == pytest.approx(total, rel=1e-9)


# --- files ----------------------------------------------------------------------------------

def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for p, row in enumerate(rows):
        lines.append(f" {p}\t{row[0]:.9e}")
        lines += [f"\t{x:.9e}" for x in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "onoise.m.xpix.xm1.msky130_fd_pr__nfet_g5v0d10v5",
         "onoise.m.xpix.xm1.msky130_fd_pr__nfet_g5v0d10v5.id",
         "onoise.m.xpix.xm5.msky130_fd_pr__nfet_g5v0d10v5",
         "onoise.m.xbias.xm0.msky130_fd_pr__nfet_g5v0d10v5",
         "onoise_rw1", "onoise_rw1_thermal",
         "onoise.m.xcds2.xm3.msky130_fd_pr__nfet_g5v0d10v5",
         "onoise.m.xdac.xmd0.msky130_fd_pr__nfet_g5v0d10v5",
         "onoise_spectrum"]


def fe_rows(freq=(1e3, 1e4, 1e5), dac=float("nan")):
    rows = []
    for f in freq:
        a, b, c, d, e = 3e-8, 4e-8, 1e-8, 2e-9, 1e-12
        rows.append([f, a, a, b, c, d, d, e, dac, math.sqrt(a * a + b * b + c * c + d * d + e * e)])
    return rows


def test_raw_file_is_read_and_grouped(tmp_path):
    write_raw(tmp_path / "fe.raw", NAMES, fe_rows())
    freq, vectors = noise.read_ascii_raw(tmp_path / "fe.raw")
    terms = noise.group_terms(noise.device_spectra(vectors, drop=noise.PART_A + noise.PART_O))
    assert freq.tolist() == [1e3, 1e4, 1e5]
    assert terms["ctia"][0] == pytest.approx(3e-8)
    assert terms["follower"][0] == pytest.approx(math.hypot(4e-8, 2e-9))   # follower and wire
    assert terms["bias"][0] == pytest.approx(1e-8)
    assert "refs" not in terms                                # the bench copy xcds2 is left out


def test_closed_switch_nan_only_in_a_dropped_part(tmp_path):
    write_raw(tmp_path / "fe.raw", NAMES, fe_rows())
    _, vectors = noise.read_ascii_raw(tmp_path / "fe.raw")
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(vectors)                         # xdac is not dropped: nan is an error
    kept = noise.device_spectra(vectors, keep=("xbias",), drop=noise.PART_A)
    assert list(kept) == ["xbias.xm0"]


def test_devices_that_do_not_add_up_fail(tmp_path):
    rows = fe_rows()
    rows[1][-1] *= 1.5
    write_raw(tmp_path / "fe.raw", NAMES, rows)
    _, vectors = noise.read_ascii_raw(tmp_path / "fe.raw")
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(vectors, drop=noise.PART_A)


def write_table(path, columns, freq, data):
    lines = [" ".join(["frequency"] + columns)]
    for i, f in enumerate(freq):
        lines.append(" ".join(f"{x:.10e}" for x in [f] + [d[i] for d in data]))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, freq=FREQ, g4=0):
    """A complete run folder with a known answer: white OTA current 5 pA/sqrt(Hz)."""
    fe_names = NAMES
    write_raw(folder / "noise_fe.raw", fe_names, fe_rows(freq))
    ota_names = ["frequency", "onoise.m.xota_n.xm2.msky130_fd_pr__nfet_g5v0d10v5",
                 "onoise.m.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5",
                 "onoise.m.xdac.xmu5.msky130_fd_pr__nfet_g5v0d10v5", "onoise_spectrum"]
    ota_rows = [[f, 5e-12 * 100, 0.0, float("nan"), 5e-12 * 100] for f in freq]
    write_raw(folder / "noise_ota_rst.raw", ota_names, ota_rows)
    write_raw(folder / "noise_ota_amp.raw", ota_names, ota_rows)
    for name in ("noise_zo_rst.txt", "noise_zo_amp.txt"):
        write_table(folder / name, ["zo_re", "zo_im"], freq, [np.full(len(freq), 100.0),
                                                              np.zeros(len(freq))])
    z_rs, z_ro, z_a = loops(np.asarray(freq))
    write_table(folder / "noise_zrs.txt", ["zrs_re", "zrs_im", "zro_re", "zro_im"], freq,
                [z_rs.real, z_rs.imag, z_ro.real, z_ro.imag])
    write_table(folder / "noise_za.txt", ["za_re", "za_im"], freq, [z_a.real, z_a.imag])
    (folder / "noise_cap.txt").write_text(
        "cb = 9.3e-12\nc1 = 1.0e-12\nc2 = 0.5e-12\ncu = 5e-15\nch = 2.65e-15\nccl = 1.47e-12\n"
        f"c1x = 1.0e-12\ng4 = {g4}\n")
    (folder / "noise_gds.txt").write_text("out_dark = 0.9\n" + "".join(
        f"{n} = 1e-3\n" for n in ("gds_s2", "gds_t5", "gds_t4", "gds_t3", "gds_t2", "gds_t1",
                                  "gds_t0", "gds_th", "gds_g2", "gds_cl")))
    (folder / "noise_gain_p.txt").write_text("b_p = 1.12\nout_p = 0.98\n")
    (folder / "noise_gain_m.txt").write_text("b_m = 1.08\nout_m = 0.90\n")
    z_pd, z_cto, z_b = ctia(np.asarray(freq))
    write_table(folder / "noise_ctia.txt", ["pd_re", "pd_im", "cto_re", "cto_im", "b_re", "b_im"],
                freq, [z_pd.real, z_pd.imag, z_cto.real, z_cto.imag, z_b.real, z_b.imag])
    # PD in reset: M1 white 50 nV/sqrt(Hz), the closed reset nfet nan (left out)
    rst_names = ["frequency", "onoise.m.xpix.xm1.msky130_fd_pr__nfet_g5v0d10v5",
                 "onoise.m.xpix.xm3.msky130_fd_pr__nfet_g5v0d10v5", "onoise_spectrum"]
    write_raw(folder / "noise_rst.raw", rst_names, [[f, 50e-9, float("nan"), 50e-9] for f in freq])


def figures(text):
    return {k.strip(): float(v) for k, _, v in (line.partition("=") for line in text.splitlines())}


def test_whole_run_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path)
    assert noise.main([str(tmp_path)]) == 0
    figs = figures(capsys.readouterr().out)
    assert figs["gain_b_out"] == pytest.approx(2.0, rel=1e-6)
    kt = KT85
    assert figs["noise_s1_uv"] == pytest.approx(1e6 * 2.0 * math.sqrt(kt / 1e-12), rel=1e-4)
    assert figs["noise_s3_uv"] == pytest.approx(1e6 * math.sqrt(kt / 0.5e-12), rel=1e-4)
    frozen = 5e-12 / GM * (BETA_INV - 1) * math.sqrt(pole_power_integral(F_RST))
    assert figs["noise_ota_frozen_uv"] == pytest.approx(1e6 * frozen, rel=0.01)
    s2 = math.sqrt(4 * kt / 1e-3 * 4.0 * pole_power_integral(F_AMP))
    assert figs["noise_s2_uv"] == pytest.approx(1e6 * s2, rel=0.01)
    f_lo = 1 / (2 * math.pi * noise.CDS_INTERVAL)
    frozen_cto = math.sqrt(kt * C_TOT / C_FB ** 2 + (C_TOT / C_FB) ** 2 * (50e-9) ** 2 * (1e9 - f_lo))
    assert figs["noise_reset_uv"] == pytest.approx(
        1e6 * 2.0 * G_CB * math.exp(-noise.HOLD_S / TAU) * frozen_cto, rel=0.01)
    assert figs["ctia_tau_us"] == pytest.approx(TAU * 1e6, rel=0.01)
    terms = [v for k, v in figs.items()
             if k.startswith("noise_") and k.endswith("_uv")
             and k not in ("noise_ota_frozen_uv", "noise_ota_transfer_uv")]
    assert figs["read_noise_uv"] == pytest.approx(math.sqrt(sum(v * v for v in terms)), rel=1e-5)


def test_mode_term_follows_the_gain(tmp_path, monkeypatch, capsys):
    # x2: MCL in series with CL on OUT; x4: MG2 held with C1x, as S2 with C1 (gain B to OUT 2.0 here)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path, g4=0)
    assert noise.main([str(tmp_path)]) == 0
    x2 = figures(capsys.readouterr().out)
    assert x2["gain4"] == 0
    write_run(tmp_path, g4=1)
    assert noise.main([str(tmp_path)]) == 0
    x4 = figures(capsys.readouterr().out)
    assert x4["gain4"] == 1
    s2_x4 = math.sqrt(4 * KT85 / 1e-3 * (2.0 * 1.0 / 1.0) ** 2 * pole_power_integral(F_AMP))
    assert x4["noise_mode_uv"] == pytest.approx(1e6 * s2_x4, rel=0.01)
    assert x2["noise_mode_uv"] != pytest.approx(x4["noise_mode_uv"], rel=0.01)
    write_run(tmp_path, g4=0.5)
    assert noise.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["noise_fe.raw", "noise_ota_rst.raw", "noise_ota_amp.raw",
                                  "noise_zo_rst.txt", "noise_zrs.txt", "noise_za.txt",
                                  "noise_cap.txt", "noise_gds.txt", "noise_gain_p.txt",
                                  "noise_gain_m.txt", "noise_ctia.txt", "noise_rst.raw"])
def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    path.unlink()
    assert noise.main([str(tmp_path)]) == 1                          # missing
    path.write_text(text[: len(text) // 2])
    assert noise.main([str(tmp_path)]) == 1                          # truncated
    path.write_text(text.replace("e", "x", 40) if "=" not in text else text.replace("= ", "= x"))
    assert noise.main([str(tmp_path)]) == 1                          # garbled


def test_grids_that_differ_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path)
    z_rs, z_ro, _ = loops()
    write_table(tmp_path / "noise_zrs.txt", ["zrs_re", "zrs_im", "zro_re", "zro_im"], FREQ * 1.1,
                [z_rs.real, z_rs.imag, z_ro.real, z_ro.imag])
    assert noise.main([str(tmp_path)]) == 1


def test_temperature_must_be_known(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(tmp_path)]) == 1


def test_bad_spectra_fail():
    with pytest.raises(noise.NoiseError):
        noise.cds_rms(FREQ[::-1], np.ones_like(FREQ))
    with pytest.raises(noise.NoiseError):
        noise.cds_rms(FREQ, -np.ones_like(FREQ))
    with pytest.raises(noise.NoiseError):
        noise.kt_over_c(0.0, 27.0)
