# The ratio arrived a nanosecond late

In the first ten-cycle run the divider counted 9 and 10 where the modulator had set 17 and 14, and the loop pulled vctrl down by 50 mV in eight cycles. d_cosim gives every output a default delay of 1 ns, so the ratio bits changed about 1 ns after the divider edge. The divider takes a new ratio only up to 500 ps after its output edge at typical (450 ps at ss, 5.5 GHz), so some periods counted a mix of the old and the new ratio.

You now set d_cosim's delay to 50 ps, for the clock-to-output of the modulator's ratio register and its wire. Every period of the ten-cycle run then counts the ratio that the modulator set on the edge that opens it.
