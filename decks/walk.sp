* uxar walked-in deck: {cell} at {corner}
{models}
{netlist}
.option scale=1e-6 gmin=1e-15 chgtol=1e-17 trtol=0.3 method=gear
.temp {temp}

* rails and body pins, each with its own source
{rails}
{components}

* inputs, each a PWL source behind a series resistor, both set by every job
{inputs}

* cell under test, its storage set only by the walk's input edges
{instance}

* output loads, each with its own zero-volt source
{loads}

.end
