* no wiring: a run by hand compares the schematics, and the prescaler bench puts the drawn cell's capacitors here
