from .fingers import Terminals, finger_row
from .mirror import mirror, mirror_pattern
from .primitive import Box, Port, Primitive, Ring, Dummy
from .rings import guard_ring

__all__ = ["Box", "Dummy", "Port", "Primitive", "Ring", "Terminals",
           "finger_row", "guard_ring", "mirror", "mirror_pattern"]
