// Transistor graph
