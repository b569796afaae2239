Logic port named force
======================

The first lint of the logic stopped at the port list, because ``force`` is a keyword of SystemVerilog and Verilator
read ``output logic force`` as a syntax error. The port keeps the name of the fixed interface as the escaped
identifier ``\force`` (note the space that ends it). Every instance connects it as ``.\force (net)``, as the model
top and the d_cosim wrapper already do. Inside the sequencer the same output is called ``force_mid``. After the change
``verilator --lint-only -Wall`` and ``yosys -p "read_slang rtl/*.sv; synth -top ormeld_logic"`` read the logic
without a warning.
