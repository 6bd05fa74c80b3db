Reset map unknown in Icarus
===========================

A reset map built by a constant function in a localparam came out as x in Icarus, and 278 output bits were unknown after reset.

The map is written as a replication literal.
