import klayout.db as db

from zocal import template
from zocal.pcells import draw_tail, require, tail_ground_head

NX_CHOICES = (1, 2)
W_RANGE = (0.5, 1.2)
L_RANGE = (2.0, 32.0)


class EmitterFollower(db.PCellDeclarationHelper):
    """An npn13G2 whose emitter is pulled down to VEE by one rppd lying along x below it."""

    def __init__(self):
        super().__init__()
        self.param("nx", self.TypeInt, "Emitters", default=1)
        self.param("w", self.TypeDouble, "Pull-down width (um)", default=0.9)
        self.param("l", self.TypeDouble, "Pull-down length (um)", default=10.95)

    def check_params(self, nx, w, l):
        require(isinstance(nx, int) and nx in NX_CHOICES, f"follower nx must be 1 or 2, not {nx}")
        require(W_RANGE[0] - 1e-9 <= w <= W_RANGE[1] + 1e-9,
                f"follower pull-down w {w} um is outside {W_RANGE[0]} to {W_RANGE[1]} um")
        require(L_RANGE[0] - 1e-9 <= l <= L_RANGE[1] + 1e-9,
                f"follower pull-down l {l} um is outside {L_RANGE[0]:g} to {L_RANGE[1]:g} um")
        require(template.on_grid(w) and template.on_grid(l), "follower pull-down w and l must lie on the 5 nm grid")

    def produce_impl(self):
        self.check_params(self.nx, self.w, self.l)
        # the tail drawing with one unit is the follower, riser from the emitter and the unit to its right
        draw_tail(self.layout, self.cell, self.nx, self.w, self.l, 1)


def ground_head(nx, w, l):
    """The far head's Metal1 as (left, right, bottom) from the HBT origin, for the drop to VEE."""
    return tail_ground_head(nx, w, l, 1)
