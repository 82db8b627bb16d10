drawn sampling and feedback capacitors of the eight stages, one copy of every unit of its own mdac for each stage

.include {{header}}
.include {{netlist}}

* units as the extracted mdac draws them, with its widths, lengths and multiplicity
* each instance draws its own mismatch. an instance with m draws once for all its copies,
* exactly as the same instance does in the mdac, so the spread follows the drawn netlist
{{units}}

.options klu

.control
set num_threads=1
ac lin 1 1meg 1meg
{{prints}}
.endc
.end
