"""The strike current pulse of the charge study (document eq. 1-3), LET (eq. 7) and SERR (eq. 4-6).
The method is stated once, in ogris/sim/qcrit.py."""
import math
from dataclasses import dataclass

import numpy as np

TR, TF = 1e-12, 50e-12          # s, eq. 1 time constants (the document's Section 2.1, which takes them from
#                                 I. Alouani, W. M. Elsharkasy, A. M. Eltawil, F. J. Kurdahi, S. Niar, "As8-static
#                                 random access memory (SRAM): Asymmetric SRAM architecture for soft error
#                                 hardening enhancement", 2017)
T_STRIKE = 20e-12               # s, onset of the DE pulse (td); default td1 of the DDE pulse
DDE_PLATEAU = 20e-12            # s, default td2 - td1 of the DDE pulse
TAIL_TF = 12                    # the window ends TAIL_TF * tf after td2
TMAX_TR = 0.5                   # maximum time step = TMAX_TR * tr
Q_E = 1.602176634e-19           # C
SI_DENSITY = 2.32               # g/cm3
E_PAIR = 3.6                    # eV per electron-hole pair in Si
DEPTH_UM = 1.0                  # um, default collection depth for eq. 7
QS_FC = 1.0                     # fC, default Qs of eq. 4 (eq. 6 as printed)


# ---------------------------------------------------------------- pulse (eq. 1, eq. 2, eq. 3)
@dataclass(frozen=True)
class Pulse:
    kind: str = "de"            # de (eq. 1) | dde (eq. 2)
    tr: float = TR
    tf: float = TF
    td1: float = T_STRIKE
    td2: float = T_STRIKE

    def __post_init__(self):
        if self.kind not in ("de", "dde"):
            raise ValueError(f"unknown pulse '{self.kind}'; allowed: de, dde")
        if not (self.tr > 0 and self.tf > self.tr):
            raise ValueError(f"pulse time constants need 0 < tr < tf (got tr={self.tr:g} s, tf={self.tf:g} s)")
        if self.td1 < 0 or self.td2 < self.td1 or (self.kind == "de" and self.td2 != self.td1):
            raise ValueError(f"pulse onsets need 0 <= t_d1 <= t_d2 (equal for de); got {self.td1:g}, {self.td2:g} s")

    @staticmethod
    def make(kind="de", tr=TR, tf=TF, td1=None, td2=None):
        td1 = T_STRIKE if td1 is None else td1
        if td2 is None:
            td2 = td1 + (DDE_PLATEAU if kind == "dde" else 0.0)
        return Pulse(kind, tr, tf, td1, td2)

    @property
    def q_per_amp(self):
        """Charge of the whole pulse per ampere of Ipeak (C/A): tf - tr + td2 - td1 (eq. 3)."""
        return self.tf - self.tr + self.td2 - self.td1

    def charge(self, ipk):
        return ipk * self.q_per_amp

    def ipk(self, q):
        return q / self.q_per_amp

    @property
    def tstop(self):
        return self.td2 + TAIL_TF * self.tf

    @property
    def tmax(self):
        return TMAX_TR * self.tr

    def current(self, t, ipk=1.0):
        """I(t) of eq. 1 / eq. 2, numpy."""
        t = np.asarray(t, float)
        rise = np.where(t > self.td1, 1 - np.exp(-np.clip(t - self.td1, 0, None) / self.tr), 0.0)
        fall = np.where(t > self.td2, 1 - np.exp(-np.clip(t - self.td2, 0, None) / self.tf), 0.0)
        return ipk * (rise - fall)

    def charge_until(self, t, ipk=1.0):
        """Analytic integral of I from 0 to t."""
        a = max(0.0, t - self.td1)
        b = max(0.0, t - self.td2)
        return ipk * ((a - self.tr * (1 - math.exp(-a / self.tr))) - (b - self.tf * (1 - math.exp(-b / self.tf))))

    def exp_args(self, ipk):
        return f"0 {ipk:.9e} {self.td1:.6e} {self.tr:.6e} {self.td2:.6e} {self.tf:.6e}"

    def describe(self):
        s = f"eq. 1 double exponential, tr = {self.tr * 1e12:g} ps, tf = {self.tf * 1e12:g} ps"
        if self.kind == "dde":
            s = (f"eq. 2 dual double exponential, tr = {self.tr * 1e12:g} ps, tf = {self.tf * 1e12:g} ps, "
                 f"t_d1 = {self.td1 * 1e12:g} ps, t_d2 = {self.td2 * 1e12:g} ps")
        return s


# ---------------------------------------------------------------- LET (eq. 7) and SERR (eq. 4-6)
def fc_per_um_per_let(density=SI_DENSITY, e_pair=E_PAIR):
    """Charge per um of track per unit LET (fC/um per MeV cm2/mg) = rho e / X."""
    mev_per_um = 1.0 * density * 1e3 * 1e-4        # MeV cm2/mg * g/cm3 * mg/g * cm/um
    return mev_per_um * 1e6 / e_pair * Q_E * 1e15


def let_threshold(q_fc, depth_um=DEPTH_UM, density=SI_DENSITY, e_pair=E_PAIR):
    """LET_th (MeV cm2/mg) of eq. 7 for a critical charge in fC and a collection depth in um."""
    if depth_um <= 0:
        raise ValueError(f"collection depth must be > 0 um (got {depth_um})")
    return q_fc / (fc_per_um_per_let(density, e_pair) * depth_um)


def serr(q_cell_fc, q_ref_fc, qs_fc=QS_FC):
    """SER_cell / SER_ref from eq. 4 with only Qcrit differing: exp((Qref - Qcell) / Qs)."""
    if qs_fc <= 0:
        raise ValueError(f"Qs must be > 0 fC (got {qs_fc})")
    return math.exp((q_ref_fc - q_cell_fc) / qs_fc)
