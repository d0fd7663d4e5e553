# Rounded bounds of the trim residual

The residual after the section 8 flip is quoted as -0.87 w7 to +1.13 w7. A first behavioural sweep of the search judged it against those two numbers and failed at the top of every code step, with residuals from 1.131 to 1.135 w7. The bounds are rounded. The upper one is exactly 2 w8 = 1.60 %, which is 1.135 w7, and the lower one is 2 w8 - 2 w7 = -1.22 %, which is -0.865 w7.

The trim search testbench computes both bounds, and the ends of the range where the residual just reaches them, from the ladder weights. It allows 1e-6 w7 of rounding. A check elsewhere that reads the residual should use the exact values too.
