Wide ports in co-simulation
===========================

ngspice's Icarus shim carries at most 32 bits a port: a 33-bit port stopped ngspice silently and a 64-bit port read wrong values.

A co-simulation view splits each 63-bit unit vector into 32 and 31 bits.
