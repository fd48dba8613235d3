import math

from .probe import BOLTZMANN_OVER_Q, thermal_voltage

T0 = 300.0


def dropout_eq14(n, vt, s7_over_s5, lam, vsd7):
    """VDD - VOUT of equation 14: n VT ln(S7/S5) less the CLM term n lambda VT VSD7.

    lam follows the paper's sign (negative for a PMOS whose current rises with VSD), so the
    CLM term adds to the dropout of a PMOS M7.
    """
    if not s7_over_s5 >= 1:
        raise ValueError(f"ratio S7/S5 = {s7_over_s5} must be at least 1")
    if not n > 0 or not vt > 0:
        raise ValueError(f"n = {n} and VT = {vt} V must be positive")
    if not vsd7 > 0:
        raise ValueError(f"VSD7 = {vsd7} V must be positive")
    return n * vt * math.log(s7_over_s5) - n * lam * vt * vsd7


def paper_lambda(gds_over_id):
    """The paper's lambda, [1 - lambda VSD], from a measured gds/Id of a PMOS."""
    return -gds_over_id


def vsd7_eq15(dropout, vsg8, vsg9):
    """VSD of M7 from the loop through M8 and M9."""
    return vsg8 + vsg9 - dropout


def dropout_solved(n, vt, s7_over_s5, lam, vsg8, vsg9, iterations=50):
    """Equations 14 and 15 together: the dropout also sets VSD7."""
    dropout = n * vt * math.log(s7_over_s5)
    for _ in range(iterations):
        vsd7 = vsd7_eq15(dropout, vsg8, vsg9)
        new = dropout_eq14(n, vt, s7_over_s5, lam, vsd7)
        if abs(new - dropout) < 1e-9:
            return new, vsd7
        dropout = new
    raise ValueError(f"equations 14 and 15 did not settle in {iterations} steps")


def ctat_bias_eq9(temp_k, mu_cox, s3, n, s2_over_s1, vtp1, vtp2, vtp3):
    """I_B of equation 9; thresholds as the paper signs them (negative for PMOS)."""
    if not s2_over_s1 > 1:
        raise ValueError(f"ratio S2/S1 = {s2_over_s1} must be above 1")
    if not s3 > 0 or not mu_cox > 0:
        raise ValueError(f"S3 = {s3} and mu Cox = {mu_cox} must be positive")
    vt = BOLTZMANN_OVER_Q * temp_k
    return mu_cox * s3 * n * vt * math.log(s2_over_s1) * (vtp3 - 0.5 * (vtp1 + vtp2))


def ctat_constants(mu_cox0, s3, n, s2_over_s1, vtp0_1, vtp0_2, vtp0_3, kt1, kt3, m):
    """C1 to C5 of equations 10 and 11."""
    c1 = mu_cox0 * T0 ** m * s3 * n * BOLTZMANN_OVER_Q * math.log(s2_over_s1)
    c3 = kt1 - kt3
    c2 = vtp0_3 - 0.5 * (vtp0_1 + vtp0_2) + T0 * c3
    return {"c1": c1, "c2": c2, "c3": c3, "c4": (m - 1) * c1 * c2, "c5": (m - 2) * c1 * c3}


def ctat_bias_eq10(temp_k, constants, m):
    c = constants
    return c["c1"] * temp_k ** (-m) * (c["c2"] * temp_k - c["c3"] * temp_k ** 2)


__all__ = ["T0", "ctat_bias_eq10", "ctat_bias_eq9", "ctat_constants", "dropout_eq14",
           "dropout_solved", "paper_lambda", "thermal_voltage", "vsd7_eq15"]
