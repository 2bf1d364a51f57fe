"""ngspice benches. ngspice here is built with OpenMP; its busy-waiting threads make parallel
decks (and libngspice in worker processes) many times slower on small machines."""
import os

os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
