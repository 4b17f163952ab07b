"""Device models with the gm/ID tables' lookup call, for tests that need no built tables."""

import math

from bomcellsizer import gmid

THERMAL_V = 0.02585


class Flat:
    """Constant gm/ID, a logarithmic gate voltage and a gate capacitance of its area.

    A copy on the same gate carries exactly its W/L ratio, so hand figures follow from ratios.
    """

    def __init__(self, gm_id=10.0, slope=0.15, cgg_per_um2=3e-15, gds_per_a=0.01):
        self.gm_id, self.slope = gm_id, slope
        self.cgg_per_um2, self.gds_per_a = cgg_per_um2, gds_per_a

    def vgs(self, kind, l_um, current_a, w_um):
        threshold = 0.7 if kind == "nmos" else 0.8
        return threshold + self.slope * math.log(current_a * l_um / w_um / 1e-8)

    def operating_point(self, kind, l_um, current_a, w_um, vds, vsb=0.0, corner="tt", temp=27,
                        folder=None):
        cgg = self.cgg_per_um2 * w_um * l_um
        return gmid.Point(vgs=self.vgs(kind, l_um, current_a, w_um), gm_id=self.gm_id,
                          gm=self.gm_id * current_a, gds=self.gds_per_a * current_a,
                          id_w=current_a / w_um, cgg=cgg, cgs=2 * cgg / 3, cgd=cgg / 10,
                          cdd=cgg / 10, ft=1e6)


class LongChannel:
    """The EKV long-channel interpolation: weak inversion at low and square law at high density."""

    def __init__(self, slope=1.3, threshold=None, kprime=None, early_v_um=20.0, cox=3.5e-15):
        self.slope = slope
        self.threshold = threshold or {"nmos": 0.7, "pmos": 0.75}
        self.kprime = kprime or {"nmos": 60e-6, "pmos": 20e-6}
        self.early_v_um, self.cox = early_v_um, cox

    def operating_point(self, kind, l_um, current_a, w_um, vds, vsb=0.0, corner="tt", temp=27,
                        folder=None):
        specific = 2 * self.slope * self.kprime[kind] * THERMAL_V ** 2 * w_um / l_um
        charge = math.sqrt(current_a / specific)
        vgs = self.threshold[kind] + 2 * self.slope * THERMAL_V * (
            charge + math.log(-math.expm1(-charge)))
        gm_id = -math.expm1(-charge) / (self.slope * THERMAL_V * charge)
        cgg = self.cox * w_um * l_um
        return gmid.Point(vgs=vgs, gm_id=gm_id, gm=gm_id * current_a,
                          gds=current_a / (self.early_v_um * l_um), id_w=current_a / w_um, cgg=cgg,
                          cgs=2 * cgg / 3, cgd=cgg / 10, cdd=cgg / 10, ft=1e6)


class Garbled(Flat):
    """A table whose gm/ID reads as not a number."""

    def operating_point(self, *args, **kwargs):
        found = super().operating_point(*args, **kwargs)
        return gmid.Point(**{**found.__dict__, "gm_id": math.nan})
