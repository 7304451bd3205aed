# logic: register writes lost right after rst_n

The first run of the new case "start weak" in tests/logic/function_tb.sv read
the tail DAC code 4 after start in track, with the preset amplitude register
written to 6 just before; the register read back its reset value.

Cause: the register block leaves reset two clk_lg cycles after rst_n rises
(power_rst_n, a two-stage release), and the bench wrote on the first clock
edge after the release, so the write fell inside the reset.

Fix: the bench waits three clock edges after rst_n before it writes a
register. A bench that drives the register bus (the cocotb bench as well)
must do the same; doc/registers.md gives the two-cycle release.
