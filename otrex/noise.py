"""Noise theory of the LNA.

* eq. (3.1) of the 802.11a LNA thesis (shared/seeds/000_6bebed5b41f6d95b.txt, near line 390): NFmin of a bipolar
  transistor against collector current density J_C;
* the conversion between IEEE noise parameters (T_e,min, t, Gamma_opt) and the wave-noise X-parameters
  (X1, X2, X12) of the NIST interlaboratory comparison (shared/seeds/004_30b02a095fb97b03.txt, section II,
  lines 110-132), both directions, with t = 4 T0 Rn / Z0 explicit;
* Friis-free helpers: Rn <-> t, F <-> T_e, F(Gamma_s) from (Fmin, Rn, Gamma_opt) and T_e(Gamma_s) from the X's.

Temperatures in kelvin; T0 = 290 K is the IEEE reference. ngspice computes noise at the circuit temperature
(shared/KIT_NOTES.md), so callers comparing with ngspice pass that temperature as t0.

* `nf_to_t0`: the one conversion of an ngspice noise figure (source noise at the circuit temperature) to the
  standard one, referred to T0 = 290 K. Every NF the project reports goes through it.
"""
from __future__ import annotations

import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0 = 290.0


class UnphysicalNoise(ValueError):
    """Noise parameters that no passive-terminated linear two-port can have."""


# ----------------------------------------------------------------------------------------------- eq. (3.1)
def nfmin_eq31(j_c, *, a_e, r_be, f0, f_t, beta, n=1.0, temp=300.15):
    """NFmin of eq. (3.1), seed 000 near line 390.

    Form used: F = 1 + n/beta + sqrt( 2 I_C/V_T * (r_b + r_e) * (f0^2/f_T^2 + 1/beta) + n^2/beta )
    with I_C = J_C * A_E, i.e. the thesis' J_C (r_b+r_e)_u of a unit device, written for the whole device:
    (r_b + r_e) of the Nx-emitter device and its total emitter area A_E (r_b+r_e scales ~1/A_E, so the product
    depends on J_C only). j_c in A/m^2 (arrays allowed), a_e in m^2, r_be in ohm, f0/f_t in Hz.
    Returns (F, NFmin in dB).
    """
    j_c, f_t, beta = (np.asarray(x, dtype=float) for x in (j_c, f_t, beta))
    if np.any(j_c <= 0) or np.any(f_t <= 0) or np.any(beta <= 0) or a_e <= 0 or r_be < 0 or f0 <= 0:
        raise ValueError("nfmin_eq31 needs j_c, a_e, f0, f_t, beta > 0 and r_be >= 0")
    v_t = K_B * temp / Q_E
    i_c = j_c * a_e
    f = 1.0 + n / beta + np.sqrt(2.0 * i_c / v_t * r_be * (f0**2 / f_t**2 + 1.0 / beta) + n**2 / beta)
    return f, 10.0 * np.log10(f)


# --------------------------------------------------------------------------- NF referred to T0 = 290 K
def kelvin(temp_c):
    """Celsius (the corners' unit) -> kelvin."""
    return np.asarray(temp_c, dtype=float) + 273.15


def nf_to_t0(nf_db, temp_c, source_ratio=1.0):
    """Noise figure referred to T0 = 290 K (IEEE), from one that ngspice computed at the circuit temperature.

    ngspice's `.sp` NF and `.noise` take the source resistor's noise at the circuit temperature T (a 50-ohm series
    resistor reads 3.0103 dB at any T; KIT_NOTES "NF reference temperature"). The standard F takes the source at T0
    while the circuit's own noise stays that of temperature T:

        F_290 = r + (F_T - r) * T / T0,     T = temp_c + 273.15 K

    r (`source_ratio`) is the source's whole output noise over the part of it that is the signal band's: 1 for a
    two-port (LNA, chain), which gives the textbook F_290 = 1 + (F_T - 1) T / T0. A mixer's source also reaches the
    IF through its image and the other LO harmonics; by the IEEE definition of F for a multi-response transducer
    (source at T0 in every band, only the principal response counted as input noise) that noise is source noise
    too, so r = <|H_k|^2> / |c1|^2 of the frozen-LO transfer (otrex.benches.mixer). With r = 1 for a mixer the
    source's own image noise would be scaled as if the circuit made it (optimistic when cold, pessimistic when hot).

    nf_db: dB at the circuit temperature (arrays allowed); temp_c: circuit temperature in deg C. Returns dB at 290 K.
    """
    f_t = db_to_f(nf_db)
    r = np.asarray(source_ratio, dtype=float)
    t_k = kelvin(temp_c)
    if np.any(t_k <= 0) or np.any(~np.isfinite(t_k)):
        raise ValueError(f"nf_to_t0: circuit temperature {temp_c} C is not above absolute zero")
    if np.any(r < 1.0):
        raise ValueError(f"nf_to_t0: source_ratio {source_ratio} < 1 - the source's signal band is part of its noise")
    out = f_to_db(r + (f_t - r) * t_k / T0)
    return float(out) if np.ndim(out) == 0 else out


# ------------------------------------------------------------------------------------------ small helpers
def f_to_db(f):
    return 10.0 * np.log10(np.asarray(f, dtype=float))


def db_to_f(db):
    return 10.0 ** (np.asarray(db, dtype=float) / 10.0)


def f_to_te(f, t0=T0):
    return (np.asarray(f, dtype=float) - 1.0) * t0


def te_to_f(te, t0=T0):
    return 1.0 + np.asarray(te, dtype=float) / t0


def rn_to_t(rn, z0=50.0, t0=T0):
    """t = 4 T0 Rn / Z0 (kelvin), the IEEE noise parameter of seed 004."""
    return 4.0 * t0 * np.asarray(rn, dtype=float) / z0


def t_to_rn(t, z0=50.0, t0=T0):
    return np.asarray(t, dtype=float) * z0 / (4.0 * t0)


def gamma_to_z(g, z0=50.0):
    return z0 * (1 + g) / (1 - g)


def z_to_gamma(z, z0=50.0):
    return (z - z0) / (z + z0)


def f_of_source(fmin, rn, gamma_opt, gamma_s, z0=50.0):
    """F(Gamma_s) = Fmin + 4 Rn/Z0 |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)  (eq. 3.3 in reflection form)."""
    gs, go = np.asarray(gamma_s, dtype=complex), complex(gamma_opt)
    return fmin + 4.0 * rn / z0 * np.abs(gs - go) ** 2 / ((1 - np.abs(gs) ** 2) * np.abs(1 + go) ** 2)


# ------------------------------------------------------------------------------------- X-parameters
def _check_refl(name, g):
    if not np.isfinite(g) or abs(g) >= 1.0:
        raise UnphysicalNoise(f"{name} = {g}: a reflection coefficient must be finite with |{name}| < 1")


def ieee_to_x(te_min, t, gamma_opt, s11):
    """IEEE noise parameters -> wave-noise X-parameters (seed 004, lines 120-126). Kelvin in, kelvin out.

    te_min: minimum noise temperature T_e,min; t = 4 T0 Rn / Z0; gamma_opt; s11 of the two-port.
    Raises UnphysicalNoise for negative temperatures, |Gamma| >= 1, or a result violating X1 >= 0
    (the bound of seed 004, line 132) or the correlation bound |X12|^2 <= X1 X2.
    """
    gopt, s11 = np.clongdouble(gamma_opt), np.clongdouble(s11)
    if not (np.isfinite(te_min) and te_min >= 0):
        raise UnphysicalNoise(f"T_e,min = {te_min} K: must be finite and >= 0")
    if not (np.isfinite(t) and t >= 0):
        raise UnphysicalNoise(f"t = {t} K (t = 4 T0 Rn/Z0): must be finite and >= 0")
    _check_refl("Gamma_opt", gopt)
    _check_refl("S11", s11)
    L, CL = np.longdouble, np.clongdouble
    T, TT, G, S = L(te_min), L(t), CL(gopt), CL(s11)
    d = abs(1 + G) ** 2
    x1 = T * (abs(S) ** 2 - 1) + TT * abs(1 - S * G) ** 2 / d
    x2 = T + TT * abs(G) ** 2 / d
    x12 = S * T - TT * np.conj(G) * (1 - S * G) / d
    _check_x(x1, x2, x12)
    return x1, x2, x12


def _check_x(x1, x2, x12, rtol=1e-12):
    if not (np.isfinite(x1) and np.isfinite(x2) and np.isfinite(x12)) or np.iscomplexobj(x1) or np.iscomplexobj(x2):
        raise UnphysicalNoise("X-parameters must be finite")
    scale = max(abs(x1), abs(x2), abs(x12), 1e-30)
    if x1 < -rtol * scale:
        raise UnphysicalNoise(f"X1 = {x1} K < 0: violates the bound X1 >= 0 (seed 004, line 132)")
    if x2 < -rtol * scale:
        raise UnphysicalNoise(f"X2 = {x2} K < 0: a noise temperature cannot be negative")
    if abs(x12) ** 2 > x1 * x2 + rtol * scale**2:
        raise UnphysicalNoise(f"|X12|^2 = {abs(x12)**2} > X1 X2 = {x1 * x2}: not a correlation matrix")


def x_to_ieee(x1, x2, x12, s11):
    """Wave-noise X-parameters -> IEEE (T_e,min, t, Gamma_opt) (seed 004, lines 110-118).

    T_e,min is a difference of terms of size ~t|Gamma_opt|^2 (ill-conditioned for a low-noise, badly matched
    device), so the arithmetic runs in extended precision (numpy longdouble) and the result is rounded to float.
    """
    L, CL = np.longdouble, np.clongdouble
    x1, x2, x12, s11 = L(x1), L(x2), CL(x12), CL(s11)
    _check_refl("S11", s11)
    _check_x(x1, x2, x12)
    X1, X2, X12, S = x1, x2, x12, s11
    one = L(1)
    t = X1 + abs(one + S) ** 2 * X2 - 2 * (np.conj(one + S) * X12).real
    den = X2 * S - X12
    if abs(den) == 0:
        g = CL(0)  # uncorrelated noise and a matched input: the optimum source is Z0
    else:
        eta = (X2 * (one + abs(S) ** 2) + X1 - 2 * (np.conj(S) * X12).real) / den
        # eta/2 (1 - sqrt(1 - 4/|eta|^2)) of seed 004 line 116, written without the cancellation at large |eta|
        a = L(4) / abs(eta) ** 2
        g = eta / 2 * a / (one + np.sqrt(CL(one - a)))
    te_min = (X2 - abs(g) ** 2 * (X1 + abs(S) ** 2 * X2 - 2 * (np.conj(S) * X12).real)) / (one + abs(g) ** 2)
    return te_min, t, g


def te_of_source_x(x1, x2, x12, s11, gamma_s):
    """Noise temperature of the two-port for a source Gamma_s, from its X-parameters.

    T_e(Gs) = [X1 |Gs|^2 + X2 |1 - S11 Gs|^2 + 2 Re(Gs (1 - S11 Gs)^* X12) ] / (1 - |Gs|^2); at Gs = 0 it is X2
    (= T_e,0, seed 004 line 130).
    """
    gs, s11, x12 = np.asarray(gamma_s, dtype=complex), complex(s11), complex(x12)
    num = x1 * np.abs(gs) ** 2 + x2 * np.abs(1 - s11 * gs) ** 2 + 2 * np.real(gs * np.conj(1 - s11 * gs) * x12)
    return num / (1 - np.abs(gs) ** 2)
