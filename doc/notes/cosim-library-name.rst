d_cosim library built as a hidden file
======================================

`ngspice vlnggen` names the shared library after the first argument that ends in ".v". The logic and its bench
wrapper are SystemVerilog files ending in ".sv", so the first build wrote the library as ".so" in the build folder,
which the deck could not find by name (scratch build of the wrapper, no simulation). The build in py/ormeld/cosim.py
now renames ".so" to ormeld_cosim.so and fails when vlnggen leaves no library.
