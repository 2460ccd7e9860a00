* operating point of the divider and loop runs
* The bias core's zero-current state and the latches' metastable points trap the operating
* point even with nodesets on the bias lines, so the bench starts the bias cell from its own
* solution with .ic. Gmin leaks under 1 na, and 100 mohm holds every node to ground.
.option gmin=1e-10 rshunt=1e8
