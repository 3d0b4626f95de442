* uxar harness: {cell} at {corner}
{models}
{netlist}
.option scale=1e-6 gmin=1e-15 chgtol=1e-17 trtol=0.3 method=gear
.temp {temp}

* rails and body pins, each with its own source
{rails}

* component supplies, each a zero-volt source from the power rail
{components}

* inputs, each a PWL source behind a series resistor, both set by every job
{inputs}

* cell under test
{instance}

* output loads, each with its own zero-volt source
{loads}

* storage nets, forced to their job's level until 20 ps
{init}
Vuxar_release uxar_release 0 PWL(0 1 10p 1 20p 0)
.model uxar_init sw vt=0.5 vh=0.1 ron=10 roff=1e12

.end
