# The sense bench read its levels against the sense's half

The sense bench holds each sense's filtered mean at vdd/2 − 10 mV and vdd/2 + 10 mV and checks that v(mean) − v(half) has reached the level before it judges the sign. Once the sense's half was set 0.25% of vdd below vdd/2, that difference read −7.85 mV where the level is −10 mV at ff, and the bench failed at every seed's first level (`signoff sim` of the sense bench at ff on 44bc077's sense, schematic). Judging v(mean) − vdd/2 alone failed too, at +12.8 mV for +10 mV at tt, because the comparator's kicks move the mean and the half together by about 12 mV.

Fix: each level is judged as v(mean) − v(half) plus the half's own offset from vdd/2, read before the first reference edge, where no kick has come yet. `tests/test_duty.py` holds a half 3 mV below vdd/2 and a common 12 mV kick. The bench then read 0 of 192 signs wrong at tt, ss and ff, and all 192 wrong with the planted fault at tt (`signoff sim` on 4416d12).
