* Broken model library for the tables tests: corner tt loads a device model that
* ngspice cannot read, so that every sweep at tt fails.
.lib tt
.include continuous/models_fet.spice
.endl tt
