"""s1_stage floorplan: lim_stage's drawing (gauge.layout.lim_stage.draw) with the native pair in rotated rows
and each 1.41 um load as four segments in series.

26 fingers a side: two rows of 26 single fingers, a drain column to each two, A BB AA .. AA B below and
its reverse above, one pitch to the right (both sides' centroids on the pair's centre, 13 of each in each
row). Each load of l 33.08 um as 4 segments of 8.27 um (body 8.11 um), joined top, bottom, top: both
ends on the bottom heads, outputs on the segments nearest the pair, VDD on the far ones; B and A
segments in turn between the dummies. Each segment adds the model's end resistance, 0.23 kOhm at 1.41 um,
0.7 kOhm (1.4 %) on 48.9 kOhm for the three joins.
"""

from gauge.layout import lim_stage
from gauge.layout.magic import Layout

TITLE = "layout of the input stage S1 (native pair, tail, loads)"

# 4 segments make the loads about as tall as the pair and tail; 2000 nm puts the output pins right
# under the first two segments
PLAN = lim_stage.Plan(rows="rotated", load_segments=4, load_pitch_nm=2000)


def build(sizing) -> Layout:
    return lim_stage.draw(sizing, PLAN)
