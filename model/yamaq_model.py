"""Behavioural model of one YAMAQ pixel channel.

The channel counts photons with a non-paralyzable dead time tau: an avalanche
blinds the SPAD from its onset until the anode is back within 10 % of the
excess bias, and a photon in that time starts nothing and is not extended.
The pad reports the count through a divide-by-three ring; the host rebuilds
it from the pad's transitions and the ring's residue. Power is an idle part
plus a fixed energy per counted event.

A population of channels (one per pixel of an array, or one chip against the
next) differs in tau by device mismatch: the model takes tau over such a
population as normal about its mean, with the relative spread sigma/mean that
the mismatch samples give, cut at tau > 0 (scipy.stats.truncnorm), and
predicts the mean and sigma of the detected rate and the variance of a count
over the population (scipy.integrate.quad over that law).

Reference: "SPAD Pixel With Sub-NS Dead-Time for High-Count Rate
Applications", IEEE J. Sel. Topics Quantum Electron., 2021: Section IV.C
(count-rate loss and count statistics of a non-paralyzable dead time) and
Section IV.E (power per event and idle power). The count rebuild is the
project's own readout (README.md, "Pins").

Units: rates in counts per second, times in seconds in the closed forms,
arrival lists in any one unit shared by the list and tau (the agreement bench
uses ns), energy in J, power in W. Every function checks its inputs and
raises ValueError with the reason; nothing is clipped or guessed.

It imports numpy and scipy (scipy.stats, scipy.integrate) and nothing else.
"""
import numpy as np
from scipy import integrate, stats

# the rate range over which the model is stated (1 Mcps to 1 Gcps)
RATE_MIN_CPS = 1e6
RATE_MAX_CPS = 1e9


def _positive(name, x):
    """x as an array of finite numbers, each > 0, or ValueError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} must be finite, got {x!r}")
    if np.any(a <= 0):
        raise ValueError(f"{name} must be positive, got {x!r} (a dead time or rate of the wrong sign?)")
    return a


def _rate(name, n):
    """A photon rate inside the model's range, 1 Mcps to 1 Gcps."""
    a = _positive(name, n)
    if np.any(a < RATE_MIN_CPS) or np.any(a > RATE_MAX_CPS):
        raise ValueError(f"{name} = {n!r} cps lies outside the model's range "
                         f"{RATE_MIN_CPS:.0e} to {RATE_MAX_CPS:.0e} cps")
    return a


def _out(a):
    """A scalar for a scalar input, else the array."""
    return float(a) if np.ndim(a) == 0 else a


def detected_rate(n_cps, tau_s):
    """Detected rate of Poisson arrivals through a non-paralyzable dead time
    (Sec. IV.C):

        m = n / (1 + n tau)

    n_cps: incident (avalanche-triggering) rate, 1 Mcps to 1 Gcps.
    tau_s: dead time in seconds, > 0."""
    n = _rate("n_cps", n_cps)
    tau = _positive("tau_s", tau_s)
    return _out(n / (1.0 + n * tau))


def count_variance(n_counts, lam_cps, tau_s):
    """Variance of a count N taken through a non-paralyzable dead time from
    Poisson arrivals of rate lambda (Sec. IV.C):

        Var[N] = N / (1 + lambda tau)^2

    The dead time makes the count more regular than Poisson (Var = N); at
    lambda tau = 1 the variance is a quarter of the count."""
    N = np.asarray(n_counts, dtype=float)
    if N.size == 0 or not np.all(np.isfinite(N)) or np.any(N < 0):
        raise ValueError(f"the count must be a finite number >= 0, got {n_counts!r}")
    lam = _rate("lam_cps", lam_cps)
    tau = _positive("tau_s", tau_s)
    return _out(N / (1.0 + lam * tau) ** 2)


def _scalar_positive(name, x):
    a = _positive(name, x)
    if a.ndim != 0:
        raise ValueError(f"{name} must be one number, got {x!r}")
    return float(a)


def _spread(rel_sigma):
    """A relative spread sigma/mean: one finite number >= 0."""
    try:
        a = np.asarray(rel_sigma, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"the spread must be a number, got {rel_sigma!r}") from None
    if a.ndim != 0 or not np.isfinite(a):
        raise ValueError(f"the spread must be one finite number, got {rel_sigma!r}")
    if a < 0:
        raise ValueError(f"the spread sigma/mean must be >= 0, got {rel_sigma!r}")
    return float(a)


def tau_population(tau_s, tau_rel_sigma):
    """The dead time over a population of channels: normal about tau with
    sigma = tau_rel_sigma * tau, cut at tau > 0 (a frozen
    scipy.stats.truncnorm). The spread must be > 0."""
    tau = _scalar_positive("tau_s", tau_s)
    s = _spread(tau_rel_sigma)
    if s == 0.0:
        raise ValueError("a population law needs a spread > 0 (with none, every channel has tau)")
    sigma = s * tau
    return stats.truncnorm((0.0 - tau) / sigma, np.inf, loc=tau, scale=sigma)


def _population_mean(f, law):
    """E[f(tau)] = integral of f(t) p(t) dt over the population law, by
    scipy.integrate.quad over the mean +- 12 sigma (cut at 0)."""
    mu, sd = law.mean(), law.std()
    lo, hi = max(law.support()[0], mu - 12 * sd), mu + 12 * sd
    val, err = integrate.quad(lambda t: f(t) * law.pdf(t), lo, hi, epsabs=0.0, epsrel=1e-10, limit=200)
    return val


def detected_rate_population(n_cps, tau_s, tau_rel_sigma):
    """Mean and sigma of the detected rate over a population of channels
    whose dead time follows tau_population(tau_s, tau_rel_sigma):

        m(t)    = n / (1 + n t)
        E[m]    = integral m(t) p(t) dt
        sigma_m = sqrt( integral (m(t) - E[m])^2 p(t) dt )

    With no spread, (n / (1 + n tau), 0) exactly. Returns (mean, sigma) in
    cps, scalars for a scalar n, else arrays."""
    n = _rate("n_cps", n_cps)
    tau = _scalar_positive("tau_s", tau_s)
    s = _spread(tau_rel_sigma)
    if s == 0.0:
        return _out(n / (1.0 + n * tau)), _out(np.zeros_like(n))
    law = tau_population(tau, s)
    mean, sigma = np.empty_like(n), np.empty_like(n)
    for k, nk in np.ndenumerate(n):
        m = lambda t, nk=nk: nk / (1.0 + nk * t)  # noqa: E731
        mean[k] = _population_mean(m, law)
        sigma[k] = np.sqrt(_population_mean(lambda t: (m(t) - mean[k]) ** 2, law))
    return _out(mean), _out(sigma)


def count_variance_population(t_s, lam_cps, tau_s, tau_rel_sigma):
    """Mean and variance of the count N that a channel of the population
    takes over a time T from Poisson arrivals of rate lambda; a channel with
    dead time t counts on average N(t) = T lambda / (1 + lambda t) with the
    single-channel variance N(t) / (1 + lambda t)^2 (count_variance), and by
    the law of total variance:

        E[N]   = E[ N(t) ]
        Var[N] = E[ N(t) / (1 + lambda t)^2 ] + Var[ N(t) ]

    With no spread, (N, N / (1 + lambda tau)^2) exactly. Returns (E[N], Var[N])."""
    T = _scalar_positive("t_s", t_s)
    lam = _rate("lam_cps", lam_cps)
    if lam.ndim != 0:
        raise ValueError(f"lam_cps must be one rate, got {lam_cps!r}")
    lam = float(lam)
    tau = _scalar_positive("tau_s", tau_s)
    s = _spread(tau_rel_sigma)
    N = lambda t: T * lam / (1.0 + lam * t)  # noqa: E731
    if s == 0.0:
        return N(tau), N(tau) / (1.0 + lam * tau) ** 2
    law = tau_population(tau, s)
    mean = _population_mean(N, law)
    within = _population_mean(lambda t: N(t) / (1.0 + lam * t) ** 2, law)
    between = _population_mean(lambda t: (N(t) - mean) ** 2, law)
    return mean, within + between


def rebuilt_count(transitions, q1, q2, q3):
    """The host's count from the pad (README.md, "Pins"):

        N = 3 E + r,   r = (Q1 xor Q3) + (Q2 xor Q3)

    E: OUT transitions since the PD release; Q1 = RES0, Q2 = RES1, Q3 = OUT,
    read before PD rises. The twisted ring steps 000, 001, 011, 111, 110,
    100 (Q3 Q2 Q1) and OUT changes every third event, so r runs 0, 1, 2 in
    each of OUT's levels."""
    if isinstance(transitions, (bool, np.bool_)) or not isinstance(transitions, (int, np.integer)):
        raise ValueError(f"the transition count must be an integer, got {transitions!r}")
    if transitions < 0:
        raise ValueError(f"the transition count must be >= 0, got {transitions}")
    bits = []
    for name, q in (("Q1", q1), ("Q2", q2), ("Q3", q3)):
        if isinstance(q, (bool, np.bool_)):
            q = int(q)
        if not isinstance(q, (int, np.integer)) or q not in (0, 1):
            raise ValueError(f"{name} must be 0 or 1, got {q!r}")
        bits.append(int(q))
    b1, b2, b3 = bits
    # (Q3 Q2 Q1) = 010 and 101 are not states of the ring, which leaves them
    # by itself (cells/yamaq_div3.spice); read at the pad they are a fault
    if (b3, b2, b1) in ((0, 1, 0), (1, 0, 1)):
        raise ValueError(f"(Q3 Q2 Q1) = {b3}{b2}{b1} is not a state of the twisted ring")
    return 3 * int(transitions) + (b1 ^ b3) + (b2 ^ b3)


def power(p_idle_w, e_event_j, m_cps):
    """Supply power at a detected rate m (Sec. IV.E):

        P = P_idle + E_ev m

    p_idle_w: idle power (W, >= 0); e_event_j: energy per counted event
    (J, >= 0); m_cps: detected rate (counts/s, >= 0)."""
    out = []
    for name, x in (("p_idle_w", p_idle_w), ("e_event_j", e_event_j), ("m_cps", m_cps)):
        a = np.asarray(x, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)) or np.any(a < 0):
            raise ValueError(f"{name} must be a finite number >= 0, got {x!r}")
        out.append(a)
    p_idle, e_ev, m = out
    return _out(p_idle + e_ev * m)


def arrivals(times):
    """An arrival list as a 1-D float array: not empty, finite, in time order
    (equal times are in order; the later one falls in the dead time)."""
    if isinstance(times, (str, bytes)):
        raise ValueError("the arrival list is text; give numbers (read_arrivals reads a file)")
    try:
        t = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"the arrival list holds something that is not a time: {times!r}") from None
    if t.ndim != 1:
        raise ValueError(f"the arrival list must be one list of times, got shape {t.shape}")
    if t.size == 0:
        raise ValueError("the arrival list is empty")
    if not np.all(np.isfinite(t)):
        raise ValueError("the arrival list holds a time that is not finite")
    back = np.nonzero(np.diff(t) < 0)[0]
    if len(back):
        k = int(back[0]) + 1
        raise ValueError(f"arrivals not in time order: arrival {k} ({t[k]}) comes before arrival {k - 1} ({t[k - 1]})")
    return t


def counted_arrivals(times, tau):
    """Run an arrival list event by event through a non-paralyzable dead time
    (Sec. IV.C): the first arrival is counted; each later one is counted if it
    comes at least the last count's dead time after the last counted one, and
    lost (not extending the dead time) if it comes within it. An arrival
    exactly a dead time after the last count is counted: the detector is live
    again at the end of its dead time. Returns a boolean array, True where
    counted; times and tau in one unit.

    tau: one dead time for every event, or one per arrival (tau[k] is the
    dead time that arrival k starts if it is counted; see draw_dead_times)."""
    t = arrivals(times)
    tau = _positive("tau", tau)
    if tau.ndim == 0:
        tau = np.full(t.size, float(tau))
    elif tau.shape != t.shape:
        raise ValueError(f"tau must be one dead time or one per arrival: {tau.size} dead times "
                         f"for {t.size} arrivals")
    counted = np.zeros(t.size, dtype=bool)
    last, dead = None, 0.0
    for k, x in enumerate(t):
        if last is None or x - last >= dead:
            counted[k] = True
            last, dead = x, tau[k]
    return counted


def count_events(times, tau):
    """The number of counted arrivals of counted_arrivals(times, tau)."""
    return int(np.count_nonzero(counted_arrivals(times, tau)))


def draw_dead_times(size, tau, tau_rel_sigma, seed):
    """size dead times drawn from tau_population(tau, tau_rel_sigma) with a
    fixed seed (numpy's default generator): the dead time of each simulated
    event. With no spread, size times tau."""
    if isinstance(size, (bool, np.bool_)) or not isinstance(size, (int, np.integer)) or size < 1:
        raise ValueError(f"size must be an integer >= 1, got {size!r}")
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"the seed must be an integer >= 0, got {seed!r}")
    tau = _scalar_positive("tau", tau)
    s = _spread(tau_rel_sigma)
    if s == 0.0:
        return np.full(int(size), tau)
    return tau_population(tau, s).rvs(size=int(size), random_state=np.random.default_rng(int(seed)))


def count_events_spread(times, tau, tau_rel_sigma, seed):
    """count_events with each arrival's dead time drawn from the population
    law (draw_dead_times, seeded): the count of a channel whose dead time
    varies from event to event by the measured spread."""
    t = arrivals(times)
    return count_events(t, draw_dead_times(t.size, tau, tau_rel_sigma, seed))


def read_arrivals(path):
    """Read an arrival list file: one time a line, '#' starts a comment line,
    blank lines skipped. ValueError on a garbled line, an empty list or times
    out of order."""
    with open(path) as f:
        text = f.read()
    vals = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        try:
            vals.append(float(s))
        except ValueError:
            raise ValueError(f"{path}:{n}: not a time: {s!r}") from None
    if not vals:
        raise ValueError(f"{path}: the arrival list is empty")
    return arrivals(vals)
