* operating point after start-up, then a range change while running
.include operating.inc
.end
