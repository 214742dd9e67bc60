# Deliberate test bug, for tests/views/test_model_delays.py only
# Writes X of the restore cell's model from the true rail in a copy, as the models
# read it before each output was written from the rail that its arc runs from.
s/^    assign X = ~A_N;$/    assign X = A;/
