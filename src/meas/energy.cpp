// Supply energy per bit
#include "meas/energy.hpp"

#include <sstream>

namespace meas {

Energy measure_energy(const Trace& current, CurrentSign sign, double vdd, double from_ps, double to_ps, double bits)
{
    if (!(to_ps > from_ps))
        throw Error("energy window is empty");
    if (!(bits > 0))
        throw Error("bit count must be positive");
    if (!(vdd > 0))
        throw Error("supply voltage must be positive");
    if (!current.covers(from_ps, to_ps)) {
        std::ostringstream text;
        text << current.name << ": window " << from_ps << " to " << to_ps << " ps is outside the waveform ("
             << current.start_ps() << " to " << current.end_ps() << " ps)";
        throw Error(text.str());
    }

    // trapezoidal charge over the window, ends interpolated
    double charge = 0;
    double t_previous = from_ps;
    double i_previous = current.at(from_ps);
    for (std::size_t k = 0; k < current.time_ps.size(); ++k) {
        const double t = current.time_ps[k];
        if (t <= from_ps || t >= to_ps)
            continue;
        charge += 0.5 * (current.value[k] + i_previous) * (t - t_previous);
        t_previous = t;
        i_previous = current.value[k];
    }
    charge += 0.5 * (current.at(to_ps) + i_previous) * (to_ps - t_previous);
    if (sign == CurrentSign::source)
        charge = -charge;

    // volts times ampere-picoseconds gives picojoules
    Energy result;
    result.window_ps = to_ps - from_ps;
    result.energy_pj = vdd * charge;
    result.power_mw = 1e3 * result.energy_pj / result.window_ps;
    result.pj_per_bit = result.energy_pj / bits;
    if (result.power_mw < 0) {
        std::ostringstream text;
        text << current.name << ": mean supply power is negative (" << result.power_mw
             << " mW), so the current sign flag does not match the column";
        throw Error(text.str());
    }
    return result;
}

}
