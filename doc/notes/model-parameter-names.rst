Indexed parameter names refused by the model
============================================

The first start-up run of the loop model stopped at line 11 of the plan case with "unknown parameter
'curve_b0_v0'". The name check matched indexed names with ``$sscanf(name, "curve_b%d_v%d", ...)``, and Verilator
5.046 stops matching at the literal that follows a ``%d``, so it returned one field instead of two. The reader now
splits each indexed name with a small scanner of its own (prefix, whole number, rest), which also refuses leading
zeros. The plan case then loaded, and the start-up locked at N = 31 and 32.
