"""Model of errors and noise of the common-source/drain balun and its two-search calibration."""
import math

import numpy as np

F0 = 2.4e9
K_B = 1.380649e-23
CODES = 32
RESET_CODE = 16

# NAMES
# "Small-Signal Analysis of Common-Source/Drain Active Balun for RF Applications", Section II,
# puts its R1, C1 at the source output and its R2, C2 at the drain. Here, as in the product,
# R1, C1 are the drain's (OUTN, inverting) and R2, C2 the source's (OUTP, in phase); C2 holds
# all capacitance on OUTP but M1's Cgs. Each formula names the paper's equation.


class ModelError(Exception):
    """The model cannot be evaluated on its inputs."""


# SMALL SIGNAL (paper, Section II)

def gain_p(s, gm, gmb, r2, c2):
    """OUTP over the gate: (6)."""
    return gm * r2 / (1 + (gm + gmb) * r2 + s * c2 * r2)


def gain_n(s, gm, gmb, r1, c1, r2, c2):
    """OUTN over the gate: (22), factored."""
    return (-gm * r1 / (1 + (gm + gmb) * r2 + s * c2 * r2)) * (1 + s * c2 * r2) / (1 + s * c1 * r1)


def gain_n_expanded(s, gm, gmb, r1, c1, r2, c2, erratum=True):
    """OUTN over the gate: (24) with Y of (26) and Z of (27). The paper prints Z as the sum of
    the two time constants; expanding (22) as (23) does gives their product (erratum=True)."""
    y = c2 * r2 + c1 * r1 + (gm + gmb) * c1 * r1 * r2
    z = (c2 * r2) * (c1 * r1) if erratum else c2 * r2 + c1 * r1
    return -gm * r1 * (1 + s * c2 * r2) / (1 + (gm + gmb) * r2 + s * y + s ** 2 * z)


def pole_p_hz(gm, gmb, r2, c2):
    """Source output's pole: (7)."""
    return (gm + gmb + 1 / r2) / c2 / (2 * math.pi)


def pole_p_approx_hz(gm, gmb, c2):
    """The same with 1/R2 neglected: (8)."""
    return (gm + gmb) / c2 / (2 * math.pi)


def pole_n_hz(r1, c1):
    """Drain output's own pole in (22); its other pole is the source's, (7)."""
    return 1 / (2 * math.pi * r1 * c1)


def pole_n_est_hz(gm, gmb, r1, c1, r2, c2):
    """Drain output's pole estimated from the s term of (24): (28)."""
    return (1 + (gm + gmb) * r2) / (c2 * r2 + c1 * r1 + (gm + gmb) * c1 * r1 * r2) / (2 * math.pi)


def pole_n_approx_hz(gm, gmb, c1, c2):
    """The same with 1/R neglected, (gm + gmb)*C*R << 1 and equal loads: (30)."""
    return (gm + gmb) / (c1 + c2) / (2 * math.pi)


def attenuation_p(gm, gmb, r2):
    """OUTP over the gate at low frequency: (32)."""
    return gm * r2 / (1 + (gm + gmb) * r2)


def attenuation_n(gm, gmb, r1, r2):
    """OUTN over the gate at low frequency: (33)."""
    return -gm * r1 / (1 + (gm + gmb) * r2)


def balanced_attenuation(gm_r, gmb_over_gm):
    """|gain| of either output with R1 = R2 = R: (34), with gm*R and gmb/gm given."""
    return gm_r / (1 + (1 + gmb_over_gm) * gm_r)


# HYBRID PI
# The paper's (2) keeps r_o before letting it go; kept here, with M1's capacitances and the
# couplings outside it. cgs, cgd: the source's and the drain's charge per gate volt; cds: the
# source's per drain volt; cm: the drain's per source volt beyond cds, a transcapacitance (the
# drain's share of the channel charge follows vgs and vbs, and the kit's charge model is not
# reciprocal). cgp, cgn, cpn: wiring from the gate to OUTP, the gate to OUTN, OUTP to OUTN.
# Nodal equations at the source (OUTP) and drain (OUTN): M [vs, vd] = g * vg + i_injected.
# Y1, Y2: each output with the other nodes grounded, but the gate following OUTP in Y2, so C1
# holds cgd, cgn, cds and cpn, and C2 cds and cpn. With gds = 0 and no capacitance but C1 and
# C2 they give (6) and (22).

def nodal(s, gm, gmb, r1, c1, r2, c2, gds=0.0, cgs=0.0, cgd=0.0, cds=0.0, cm=0.0,
          cgp=0.0, cgn=0.0, cpn=0.0):
    y1 = 1 / r1 + s * c1
    y2 = 1 / r2 + s * c2
    # gate to OUTP, gate to OUTN, OUTP to OUTN: M1's and the wiring's
    c_gp = cgs + cgp
    c_gn = cgd + cgn
    c_pn = cds + cpn
    # M1's drain current per volt at its source, gate and drain fixed
    g_s = gm + gmb + gds
    m = np.array([[y2 + g_s + s * c_gp, -(gds + s * c_pn)],
                  [-(g_s + s * c_pn - s * cm), y1 + gds]], dtype=complex)
    g = np.array([gm + s * c_gp, -gm + s * c_gn], dtype=complex)
    return m, g


def gains_hybrid(s, gm, gmb, r1, c1, r2, c2, **terms):
    """(OUTP, OUTN) over the gate; terms: gds, cgs, cgd, cds, cm, cgp, cgn, cpn of nodal."""
    m, g = nodal(s, gm, gmb, r1, c1, r2, c2, **terms)
    vs, vd = np.linalg.solve(m, g)
    return vs, vd


def imbalance_db(vn, vp):
    """20*log10(|OUTN| / |OUTP|), signed."""
    if abs(vn) == 0 or abs(vp) == 0:
        raise ModelError("zero amplitude")
    return 20 * math.log10(abs(vn) / abs(vp))


def phase_deg(vn, vp):
    """Phase of OUTN against OUTP, in [0, 360)."""
    return math.degrees(np.angle(vn / vp)) % 360.0


# NOISE
# An estimate: thermal noise of R1, R2 and M1's channel (4kT*gamma*gm) at V(OUTN) - V(OUTP),
# against the source resistance's own at the gate (the bias tee and the loads' noise left out).
# The bench's figure is the .noise one; this one shows where it comes from.

def nf_db(gm, gmb, r1, c1, r2, c2, r_s=50.0, gamma=2 / 3, temp_c=27.0, f=F0, **terms):
    s = 2j * math.pi * f
    kt4 = 4 * K_B * (temp_c + 273.15)
    m, g = nodal(s, gm, gmb, r1, c1, r2, c2, **terms)
    vs, vd = np.linalg.solve(m, g)
    signal = abs(vd - vs) ** 2 * kt4 * r_s
    out = 0.0
    # current sources: (density, injection into source node, into drain node)
    for density, inj in ((kt4 / r2, (1, 0)), (kt4 / r1, (0, 1)), (kt4 * gamma * gm, (1, -1))):
        ns, nd = np.linalg.solve(m, np.array(inj, dtype=complex))
        out += density * abs(nd - ns) ** 2
    return 10 * math.log10(1 + out / signal)


# TRIM MAP
# Imbalance against code at 2.4 GHz (HALF off, as the searches see it) and the outputs'
# amplitudes per volt of source, each from the block runs; HALF adds half a step.

class TrimMap:
    def __init__(self, imb_db, amp_p, amp_n, half_db):
        self.imb = np.asarray(imb_db, dtype=float)
        self.amp_p = np.asarray(amp_p, dtype=float)
        self.amp_n = np.asarray(amp_n, dtype=float)
        if not (len(self.imb) == len(self.amp_p) == len(self.amp_n) == CODES):
            raise ModelError(f"a trim map has {CODES} codes")
        if not (np.all(np.isfinite(self.imb)) and np.all(self.amp_p > 0) and np.all(self.amp_n > 0)):
            raise ModelError("trim map not finite or an amplitude not positive")
        if not np.all(np.diff(self.imb) > 0):
            raise ModelError("imbalance does not rise with the code")
        self.half_db = float(half_db)

    @classmethod
    def linear(cls, step_db, balance, half_ratio=0.5, amp=0.55, amp_per_code=0.0):
        """Equal steps, imbalance zero at the (fractional) code `balance`; both amplitudes
        move by amp_per_code (a ratio) a code about their value at the balance."""
        c = np.arange(CODES, dtype=float)
        imb = step_db * (c - balance)
        common = amp * (1 + amp_per_code) ** (c - balance)
        return cls(imb, common * 10 ** (-imb / 40), common * 10 ** (imb / 40), half_ratio * step_db)

    def steps(self):
        return np.diff(self.imb)

    def span_db(self):
        return self.imb[-1] - self.imb[0]

    def balance(self):
        """Fractional code where the imbalance crosses zero (outside 0..31: extrapolated)."""
        if self.imb[0] >= 0:
            return (0 - self.imb[0]) / (self.imb[1] - self.imb[0])
        if self.imb[-1] <= 0:
            return 31 + (0 - self.imb[-1]) / (self.imb[-1] - self.imb[-2])
        k = int(np.nonzero(self.imb > 0)[0][0])
        return k - 1 + (0 - self.imb[k - 1]) / (self.imb[k] - self.imb[k - 1])

    def calibrated(self, code, half):
        """Imbalance at a final code and HALF (its half step scaled by the local step)."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} outside 0..31")
        if not half:
            return self.imb[code]
        k = min(code, CODES - 2)
        local = self.imb[k + 1] - self.imb[k]
        ref = self.imb[RESET_CODE + 1] - self.imb[RESET_CODE]
        return self.imb[code] + self.half_db * local / ref

    def shifted(self, db):
        """The same map with every code's imbalance moved by db (OUTN's amplitude)."""
        return TrimMap(self.imb + db, self.amp_p, self.amp_n * 10 ** (db / 20), self.half_db)


# SECOND HARMONIC
# The detectors read peak to peak, so the 2nd harmonic of the shared current cancels to first
# order (review R6). What is left: p2p/2 of h1*cos(t) + h2*cos(2t + phi) against h1.

def p2p_factor(h1, h2):
    """Peak-to-peak over twice the fundamental, for complex h1 and h2 (same time origin)."""
    if abs(h1) == 0:
        raise ModelError("no fundamental")
    t = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    v = np.real(h1 * np.exp(1j * t) + h2 * np.exp(2j * t))
    return (v.max() - v.min()) / (2 * abs(h1))


# DETECTOR PAIR AND COMPARATOR
# Each detector reads about k*A^p of the amplitude at its input. Measured at equal amplitudes
# a0 in each SWAP state: the offset of DN - DP and its slopes against each output's amplitude;
# p from the slope at two amplitudes. The comparator adds cmp_v at its pins: Q = 1 when
# DN - DP + cmp_v > 0. SWAP high feeds OUTP to DN's detector, and the logic inverts Q.

class Chain:
    def __init__(self, a0, law, off_a, gain_an, gain_ap, off_b, gain_bn, gain_bp, cmp_v=0.0):
        if a0 <= 0 or not 1.0 <= law <= 3.0:
            raise ModelError(f"detector law {law} or amplitude {a0} out of reach")
        for g in (gain_an, gain_ap, gain_bn, gain_bp):
            if not g > 0:
                raise ModelError("a detector slope is not positive (SWAP or sign slip)")
        self.a0, self.law = a0, law
        self.off = {False: off_a, True: off_b}
        # slopes of DN - DP against (OUTN, OUTP) in each state, signs included
        self.slope = {False: (gain_an, -gain_ap), True: (-gain_bn, gain_bp)}
        self.cmp_v = cmp_v

    def _rise(self, amp, slope):
        """Change of a detector output from a0 to amp, with slope at a0."""
        return slope * self.a0 / self.law * ((amp / self.a0) ** self.law - 1)

    def q(self, swap, amp_n, amp_p):
        """Q after the logic's inversion: True reads as OUTN larger ("code too high")."""
        sn, sp = self.slope[swap]
        u = self.off[swap] + self._rise(amp_n, sn) + self._rise(amp_p, sp) + self.cmp_v
        return (u > 0) != swap

    def flip_db(self, swap):
        """Imbalance (dB) at which Q flips in search A (swap False) or B, near a0: the balance
        that search reads, against the true one at 0 dB."""
        sn, sp = self.slope[swap]
        # DN - DP = off + cmp + (sn - sp) * a0 * x * ln(10) / 40 near balance, x in dB
        return -(self.off[swap] + self.cmp_v) * 40 / (math.log(10) * (sn - sp) * self.a0)


# SEARCHES (rtl/balun_cal.sv)

def search(too_high):
    """Successive approximation from the reset code: each bit from 4 down is set as a trial
    and cleared when the code reads too high; the search keeps the largest code that does not
    (it truncates)."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        code |= bit
        if too_high(code):
            code &= ~bit
    return code


def mean_code(c_a, c_b):
    """Rounded mean of the two searches: h = cA + cB + 1 in half steps; code, HALF."""
    h = c_a + c_b + 1
    return h >> 1, h & 1


def search_floor(x, e):
    """The two searches on an ideal linear map, balance x and offset e in codes: floor(x - e)
    and floor(x + e), each clipped to the trim's reach."""
    clip = lambda v: int(min(max(math.floor(v), 0), CODES - 1))  # noqa: E731
    return clip(x - e), clip(x + e)


def calibrate(trim, chain, drive, shift_db=0.0, scale=(1.0, 1.0)):
    """The whole calibration on a trim map: searches A and B through the chain, the mean, and
    the imbalance left. drive: source amplitude (V); shift_db: what moves the imbalance during
    the searches but not after (the detectors' load); scale: what the detectors read per volt
    of small-signal amplitude (OUTP, OUTN): compression and the p2p factor."""
    live = trim.shifted(shift_db) if shift_db else trim

    def too_high(swap):
        return lambda c: chain.q(swap, drive * live.amp_n[c] * scale[1],
                                 drive * live.amp_p[c] * scale[0])

    c_a = search(too_high(False))
    c_b = search(too_high(True))
    code, half = mean_code(c_a, c_b)
    return {"code_a": c_a, "code_b": c_b, "code": code, "half": half,
            "imbalance_db": trim.calibrated(code, half)}


# MISMATCH DRAWS
# One draw: the balance moved (sigma in dB), the chain's raw offset at a0 (sigma in V at the
# detector inputs, search A), its residual after the swap (search B's offset is the negative
# of A's plus twice the residual) and the two detectors' gain ratio. Fixed seed.

def draws(trim, chain, drive, n, seed, sigma_balance_db, sigma_raw_v, sigma_resid_v,
          sigma_gain, shift_db=0.0, scale=(1.0, 1.0)):
    rng = np.random.default_rng(seed)
    out = np.empty(n)
    sa_n, sa_p = chain.slope[False]
    sb_n, sb_p = chain.slope[True]
    # DN - DP per volt of amplitude difference (OUTN - OUTP), each state, signed
    ka, kb = (sa_n - sa_p) / 2, (sb_n - sb_p) / 2
    for i in range(n):
        bal = rng.normal(0, sigma_balance_db)
        raw = rng.normal(0, sigma_raw_v)
        resid = rng.normal(0, sigma_resid_v)
        g = 1 + rng.normal(0, sigma_gain)
        # detector N's slope scaled by g: against OUTN in A, against OUTP in B
        c = Chain(chain.a0, chain.law,
                  chain.off[False] + raw * ka, sa_n * g, -sa_p,
                  chain.off[True] + (2 * resid - raw) * kb, -sb_n, sb_p * g,
                  chain.cmp_v)
        out[i] = calibrate(trim.shifted(bal), c, drive, shift_db, scale)["imbalance_db"]
    return out
