## pb_ztc

First cut on the schematic; the design, its hand budget and its figures follow.
