* a netlist of comments alone

* no cell was written
