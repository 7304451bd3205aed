# logic: port named weak does not compile

The first build of the new rtl/track.sv and rtl/lock_det.sv, with an output
and an input named weak, stopped in iverilog -g2012 with a syntax error in
the port declarations of both modules.

Cause: weak is a reserved word of SystemVerilog (strong and weak sequence
operators since IEEE 1800-2009).

Fix: the ports are named weak_mode. The top keeps the interface's inj_weak.
