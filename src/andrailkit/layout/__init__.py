from .fingers import Terminals, finger_row
from .mirror import mirror, mirror_pattern, ringed_mirror
from .primitive import ROLES, Box, Dummy, Port, Primitive, Ring
from .rings import guard_ring, ringed

__all__ = ["ROLES", "Box", "Dummy", "Port", "Primitive", "Ring", "Terminals",
           "finger_row", "guard_ring", "mirror", "mirror_pattern", "ringed", "ringed_mirror"]
