# Reused instance name displaced a transistor of the plain comparator

The plain comparator's reset transistor M11 and the first buffer pMOS of the shared output stage were both placed under the name M11.
The second placement moved a pMOS off its slot into the channel between the rows, so LVS failed on the clk and latch nets and DRC found an n-well notch (NW.b) beside it.
The shared output stage now names its devices by function (bxa_n, pq_fb and so on), apart from the schematics' numbers of either core.
In the same work, a query by instance name found nothing in the second cell drawn in a session, so the script now selects each instance and queries the selection.
