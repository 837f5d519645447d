"""Noise of the source-degenerated cascode in the closed forms of Lerdworatawee and Namgoong,
"Wideband CMOS Low Noise Amplifier Design Based On Source Degeneration Topology", Section II."""
import numpy as np

BOLTZMANN = 1.380649e-23
OMEGA_CHI = 2 * np.pi * 4e9


def chi(ls, cgs, omega=OMEGA_CHI):
    """Resonance factor chi = Xs*omega*Cgs with Xs = omega*Ls, eq. (24)."""
    return omega ** 2 * ls * cgs


def gate_noise_psd(temperature, delta, omega, cgs, gd0):
    """Induced gate noise, eq. (6)."""
    return 4 * BOLTZMANN * temperature * delta * omega ** 2 * cgs ** 2 / (5 * gd0)


def drain_noise_psd(temperature, gamma, gd0):
    """Channel noise, eq. (7)."""
    return 4 * BOLTZMANN * temperature * gamma * gd0


def correlation_matrix(gm, gd0, cgs, omega, xs, gamma, delta, c, temperature, cascode=True):
    """Chain noise correlation matrix M of the cascode, eqs. (8) and (11) to (14).

    M2 is taken equal to M1 and independent of it, as in the paper. Without the cascode
    the matrix is that of the degenerated stage alone."""
    omega = np.asarray(omega, dtype=float)
    bf = omega * cgs
    s_ig = gate_noise_psd(temperature, delta, omega, cgs, gd0)
    s_id = drain_noise_psd(temperature, gamma, gd0) * np.ones_like(omega)
    cross = c * np.sqrt(s_ig * s_id)
    sources = np.zeros(omega.shape + (2, 2), dtype=complex)
    sources[..., 0, 0] = s_ig
    sources[..., 1, 1] = s_id
    sources[..., 0, 1] = cross
    sources[..., 1, 0] = np.conj(cross)

    first = np.zeros_like(sources)
    first[..., 0, 0] = 1j * xs
    first[..., 0, 1] = (1 - xs * bf) / gm
    first[..., 1, 0] = 1
    first[..., 1, 1] = 1j * bf / gm
    matrix = first @ sources @ np.conj(np.swapaxes(first, -1, -2))
    if cascode:
        second = np.zeros_like(sources)
        second[..., 0, 1] = 1 / gm
        second[..., 1, 0] = 1
        second[..., 1, 1] = 1j * bf / gm
        chain = np.zeros_like(sources)
        chain[..., 0, 1] = 1j * xs + (1 - xs * bf) / gm
        chain[..., 1, 1] = 1j * bf / gm
        referred = chain @ second
        matrix = matrix + referred @ sources @ np.conj(np.swapaxes(referred, -1, -2))
    return matrix


def noise_parameters(matrix, temperature):
    """Fmin, Rn and Yopt of a chain correlation matrix, eqs. (18) to (20)."""
    m11 = matrix[..., 0, 0].real
    m22 = matrix[..., 1, 1].real
    m12 = matrix[..., 0, 1]
    root = np.sqrt(m11 * m22 - m12.imag ** 2)
    fmin = 1 + (m12.real + root) / (2 * BOLTZMANN * temperature)
    yopt = (root + 1j * m12.imag) / m11
    rn = m11 / (4 * BOLTZMANN * temperature)
    return fmin, rn, yopt


def u_coefficients(alpha, gamma, delta, c):
    """u1, u2 and u3 of eq. (25)."""
    ratio = delta * alpha ** 2 / (5 * gamma)
    u1 = 1 + np.sqrt(ratio * abs(c) ** 2)
    u2 = np.sqrt(ratio * (1 - abs(c) ** 2))
    u3 = 1 + 2 * np.sqrt(ratio * abs(c) ** 2) + ratio
    return u1, u2, u3


def closed_form(gm, gd0, cgs, omega, xs, gamma, delta, c):
    """Fmin, Rn and Yopt of the degenerated stage to first order in omega/omega_T, eqs. (21) to (23).

    Eqs. (22) and (23) as printed carry chi squared where the product Xs*Bf of eq. (24) stands.
    They are evaluated here in Xs*Bf, the chi of this project, which is the reading that agrees
    with eqs. (18) to (20) applied to the matrix of eq. (11)."""
    alpha = gm / gd0
    omega_t = gm / cgs
    bf = omega * cgs
    x = xs * bf
    u1, u2, u3 = u_coefficients(alpha, gamma, delta, c)
    fmin = 1 + 2 * omega / omega_t * np.sqrt(delta * gamma / 5 * (1 - abs(c) ** 2))
    polynomial = 1 - 2 * u1 * x + (u1 ** 2 + u2 ** 2) * x ** 2
    rn = gamma / (alpha ** 2 * gd0) * polynomial
    yopt = bf * (u2 + 1j * (u3 * x - u1)) / polynomial
    return fmin, rn, yopt


def input_admittance(gm, cgs, omega, xs):
    """Input admittance of the degenerated stage, first form of eq. (27)."""
    bf = omega * cgs
    return 1 / (gm * xs / bf + 1j * xs + 1 / (1j * bf))


def noise_factor(fmin, rn, yopt, source_admittance):
    """Noise factor at a source admittance, eq. (26)."""
    gs = np.real(source_admittance)
    return fmin + rn / gs * np.abs(source_admittance - yopt) ** 2


def f_match(gm, gd0, cgs, omega, xs, gamma, delta, c):
    """F_match of Section II.C: eq. (26) at the conjugate of eq. (27), with eqs. (21) to (23)."""
    fmin, rn, yopt = closed_form(gm, gd0, cgs, omega, xs, gamma, delta, c)
    return noise_factor(fmin, rn, yopt, np.conj(input_admittance(gm, cgs, omega, xs)))
