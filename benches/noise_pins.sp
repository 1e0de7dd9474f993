ring device noise: the devices on one ring node with every terminal pinned
* The command bench adds the device lines, one pinned drain source each, and
* the pins of the other ring nodes at one bias point of the cycle. Each
* device's short-circuit noise current at the node is read through its own
* current-sensing source (1 V per A).
vdd vdd 0 {vdd}
.options sparse
.end
