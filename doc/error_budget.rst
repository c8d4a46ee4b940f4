Error budget
============

Olistep steers 255 equal units of 31.4 uA. The four most significant bits select fifteen thermometer
segments of sixteen units and the four least significant bits select binary segments of eight, four,
two and one unit. The specification's INL and DNL limits (0.75 and 0.5 LSB, no trim) and its output
impedance limit (20 kohm per side) are turned here into two bounds on the unit cell: the unit-current
sigma and the unit output resistance. The sizing in ``doc/design_notes.rst`` then takes the least
current-source area that meets both under the headroom at ss_cold.

Budget
------

We split each limit as below. The mismatch shares are for a 99.7 % yield over all codes of a die.

=====================================================  =========  =========
contribution                                           INL (LSB)  DNL (LSB)
=====================================================  =========  =========
unit mismatch, 99.7 % yield over all codes             0.55       0.42
finite output impedance, single-ended                  0.08       0.01
gradients and VSS drop after common centroid           0.07       0.03
total                                                  0.70       0.46
limit                                                  0.75       0.50
=====================================================  =========  =========

INL bound on the unit sigma
---------------------------

The INL of a unary current-source array, fitted to its end points, is a random walk tied down at both
ends. Chang treats the INL and DNL of current-source DACs and of segmented arrays in this way
(*A Top-Down, Constraint-Driven Design Methodology for Analog Integrated Circuits*, Section 2.2). For
N = 255 units with relative sigma sigma_u the walk is a Brownian bridge, and its largest excursion
obeys::

    P(max |INL| > x) ~ 2 exp(-2 x^2 / (N sigma_u^2))

A yield Y over all codes therefore needs::

    sigma_u <= x / ( sqrt(N) sqrt(ln(2 / (1 - Y)) / 2) )

With x = 0.55 LSB and Y = 99.7 %, sqrt(ln(2 / 0.003) / 2) = 1.80, and the bound is

    sigma_u <= 0.55 / (15.97 x 1.80) = 1.9 %

A budget that takes the sigma of one code as the maximum over all codes underestimates the failure rate
about eight-fold at this size, which is why the all-code form is used.

DNL bound and the choice of split
---------------------------------

The worst DNL sits at a segment boundary, where one thermometer segment replaces the whole binary
section and a unit. At 4/4 sixteen units replace fifteen, so the step has sigma sqrt(31) sigma_u =
5.57 sigma_u. Fifteen such boundaries must all hold for a 99.7 % yield, so each may fail with
probability 2e-4 and must hold to 3.72 sigma. The DNL share of 0.42 LSB then gives::

    sigma_u <= 0.42 / (5.57 x 3.72) = 2.0 %

The same steps for the other splits give the table below. The unit area scales as 1 / sigma_u^2.

=====  ===============  =================  ==============  ==============  =============  ==================  =======
split  segments         DNL sigma factor   bound from DNL  bound from INL  binding bound  relative unit area  drivers
=====  ===============  =================  ==============  ==============  =============  ==================  =======
3/5    7 of 32 units    sqrt(63) = 7.9     1.5 %           1.9 %           1.5 %          1.60                12
4/4    15 of 16 units   sqrt(31) = 5.6     2.0 %           1.9 %           1.9 %          1.00                19
5/3    31 of 8 units    sqrt(15) = 3.9     2.8 %           1.9 %           1.9 %          1.00                34
=====  ===============  =================  ==============  ==============  =============  ==================  =======

At 4/4 the DNL bound has just stopped binding, so a finer split saves no array area. It would cost
fifteen more drivers and retimers, a 5-to-31 decoder, and fifteen more switch-line pairs into the
array, each with its own clock and gate load. A coarser 3/5 split is bound by DNL at 1.5 % and needs
60 % more array area, and a 32-unit binary MSB that is hard to place symmetrically. The 4/4 split is
therefore the smallest array that meets both bounds with the fewest drivers.

Output impedance bound
----------------------

Each output carries 25 ohm (the on-chip 50 ohm beside the bench's 50 ohm). The specification asks for
at least 20 kohm of full-array output impedance per side at full scale, loads excluded. With all 255
units on one side in parallel, the unit must have::

    R_unit >= 255 x 20 kohm = 5.1 Mohm

at the lowest output voltage, which is 0.86 V at ss_cold. The single-ended INL that this leaves is
about N^2 R_L / (4 R_unit) = 65025 x 25 / (4 x 5.1 Mohm) = 0.08 LSB, the share in the budget, and the
differential output cancels most of it. We design for 10 Mohm at ss_cold.

Gradients and VSS drop
----------------------

Each thermometer segment is spread over the four quadrants of the 16 x 16 grid in mirror images, so
its centroid is the array centre and linear gradients in x and y cancel. The segment map also balances
the second moment. Within a quadrant the offsets 1, 2, 4, 7 and 0, 3, 5, 6 (in unit pitches from the
centre line) have equal sums of squared distance, so every group of four cells taken once from each
row of a 4 x 4 Latin square on those offsets has the same sum of x squared and y squared. Every
thermometer segment gets one such group, and a bowl-shaped error such as the drop of a VSS grid fed
from its edge then moves all fifteen segments alike. The binary group holds B3 on the two cells whose
mean squared distance equals a thermometer segment's, and B1, B0 and the dummy unit on the four
central cells. The VSS grid is estimated as a resistor mesh in ``spice/olistep_array.spice``, so every
linearity run includes its drop.

Mismatch data
-------------

The kit's statistical models give, for sg13_lv_nmos, a threshold mismatch A_VT of 3.9 mV um and a
current-factor mismatch A_beta of 0.5 % um for one device (IHP SG13G2 ngspice model library,
low-voltage MOS mismatch parameters delvto_mm and factuo_mm). The unit sigma is then::

    sigma_u = sqrt((gm/I x A_VT)^2 + A_beta^2) / sqrt(W L)

The cascode and switches add little, because the cascode's own mismatch is divided by its intrinsic
gain. At ss_cold the current source runs at gm/I of 12.5 per volt with W/L near 6.5, where its
saturation voltage is 0.15 V, the most the headroom allows. The 1.9 % bound then needs W L of at least
6.6 um2. We size for 7.9 um2 (7.2/1.1 um) so that a 300-unit estimate, whose own spread is about 4 %
of the figure, still shows the bound met.

Proof
-----

The DC code sweep of all 256 codes at typical (bench ``linearity``, ``make sweep``) is the proof of
this budget on the schematic. Its figures are in the README's table of results, and the unit sigma is
measured directly by the bench ``unit_mismatch`` at every corner.
