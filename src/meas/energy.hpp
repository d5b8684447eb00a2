// Supply energy per bit
#pragma once

#include "meas/waveform.hpp"

namespace meas {

// How the current column is signed
enum class CurrentSign {
    source,   // current through the supply source, negative while it delivers (ngspice i(vdd))
    load,     // current drawn from the supply, positive while it delivers
};

struct Energy {
    double energy_pj = 0;
    double power_mw = 0;
    double pj_per_bit = 0;
    double window_ps = 0;
};

Energy measure_energy(const Trace& current, CurrentSign sign, double vdd, double from_ps, double to_ps, double bits);

}
