"""Block flow: a register bank of zipret7t cells placed and routed with
OpenROAD, merged with the cells' GDS and signed off (Magic/KLayout DRC, netgen LVS, OpenSTA)."""
