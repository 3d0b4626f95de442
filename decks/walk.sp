* uxar walked-in deck: {cell} at {corner}
.lib "{models}" {section}
.include "{netlist}"
.option scale=1e-6 gmin=1e-15 chgtol=1e-17 trtol=0.3
.temp {temp}

* rails
{rails}

* inputs, each a PWL source behind a series resistor, both set by every job
{inputs}

* cell under test, its storage set only by the walk's input edges
Xdut {ports} {cell}

* output loads, each with its own zero-volt source
{loads}

.end
