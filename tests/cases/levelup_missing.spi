* an IO netlist without sg13g2_LevelUp
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
.ends sg13g2_LevelDown
