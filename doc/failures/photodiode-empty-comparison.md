# photodiode bench: an empty comparison would have passed

The photodiode bench compares the bench junction's I-V with the kit device only at the points
where the kit device carries over 1 nA, and prints the largest relative error. Nothing counted
those points, so a sweep in which none qualified (a wrong area, a wrong sign of the sweep, a
model that did not scale) would have printed an error of 0% and met the photodiode_match row.
It never happened in a run; it was found by reading the deck.

The deck already printed the number of points. A row of the project's own, photodiode_points,
now needs at least 20 of them at every corner. The sign-off run of a40921e (schematic) counts
41 at tt, 25 at ss_cold and 67 at ff_hot.
