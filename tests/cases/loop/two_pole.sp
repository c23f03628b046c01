two-pole loop of known margin
* ---------------------------------------------------------------------------
* two_pole.sp: ideal loop for the margin macro, written by tests/test_loop.py
* ---------------------------------------------------------------------------
* t(s) = A0/((1 + s/(2 pi f1))(1 + s/(2 pi f2))), inverted once so that the
* loop gives negative feedback around the series source.
.param a0=1000 f1=10e3 f2=2e6
Vbreak   inject  back    DC 0 AC 1
Einvert  n1      0       inject  0  {-a0}
Rpole1   n1      n2      1k
Cpole1   n2      0       {1/(2*3.14159265*1k*f1)}
Ebuffer  n3      0       n2      0  1
Rpole2   n3      back    1k
Cpole2   back    0       {1/(2*3.14159265*1k*f2)}
