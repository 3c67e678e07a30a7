# Measurement code for the lpf benches
