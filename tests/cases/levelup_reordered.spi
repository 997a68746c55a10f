* sg13g2_LevelUp with its pins in another order and no devices
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
.ends sg13g2_LevelDown

.subckt sg13g2_LevelUp i o
+ vdd iovdd vss
.ends sg13g2_LevelUp
