// ngspice shared library
