Icarus rejects an enum from a conditional operator
==================================================

The acquisition's plan of the next search phase was first written as
``phase_plan <= step != Round ? SearchBits : measure_lower ? SearchLower :
SearchUpper``, with ``phase_plan`` of the enum type ``phase_t``. slang reads it,
but Icarus Verilog 13 stops at elaboration with "This assignment requires an
explicit cast", because it types the conditional expression as a plain vector.

The plan is now assigned in an if-else chain, with one enum constant in each
branch.
