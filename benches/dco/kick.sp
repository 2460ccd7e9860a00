* start-up kick for runs from the operating point
* An .ic on the ring defeats the operating point of the bias cell's start-up loop,
* so the ring is started by a 40 ps differential current pulse instead.
ikickp xdco.ring1p 0 pulse(0 0.4m 0 10p 10p 40p 1)
ikickn 0 xdco.ring1n pulse(0 0.4m 0 10p 10p 40p 1)
