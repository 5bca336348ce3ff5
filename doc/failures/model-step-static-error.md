# The edge model's step response sat 19% off the linear one

The model bench first compared the edge model's time error after a 10 ps step with the linear model's error response, and at tt the two differed by 18.7% of the step. The leakage that the pump bench measures, -4.6 nA, leaves a static error of leakage times the reference period over Icp, about 1.7 ps, so the edge model settled there while the linear model, which is linear about lock, settled at zero.

The bench now finds the static error by a first run from lock and steps 10 ps from it, and compares the error less the static error. The difference at tt fell to 2.2%.
