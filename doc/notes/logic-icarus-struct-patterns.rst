Icarus rejects assignment patterns and string cases
===================================================

The register block first set its packed control and status structures with
assignment patterns, a reset constant as ``'{shift: 3'd3, default: '0}`` and the
holding register as ``'{prbs_locked: prbs_locked, ...}``. Icarus Verilog 13 stops
at both with a syntax error, while slang reads them. The register testbench also
chose its commands with ``case`` on a string, which Icarus compiles but rejects
at run time with an operand width mismatch, so no command ran.

The structures are now cleared with ``'0`` and the fields that need another
value, or that are copied, are assigned one by one. The testbench compares the
command string in an if-else chain.
