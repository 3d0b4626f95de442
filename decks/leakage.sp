* uxar leakage deck: {cells} at {corner}, one instance for each steady state
{models}
{includes}
.option scale=1e-6 gmin=1e-15
.temp {temp}

{instances}

.end
