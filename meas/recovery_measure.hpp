#pragma once

#include <string>

#include "waveform.hpp"

namespace recovery {

// The closed loop after a band override to 7 at 800 MHz, read from the logic's outputs and
// reg_rdata[0], which shows FLAGS.fb_lost once the address is held at FLAGS (flags_from).
struct Figures {
    double band7_at = -1;          // first time the band bits read 7
    int fb_edges_band7 = 0;        // fb rising edges from 10 ns after that until the restart
    int ref_edges_band7 = 0;       // ref rising edges over the same time
    double restart_at = -1;        // line_reset high at band 0 with cancel_en low, after band 7
    bool flag_clear_before = false;
    bool flag_set_after = false;
    int fb_edges_after = 0;        // fb rising edges from the restart to the record's end
    bool restored = false;
    std::string reason;            // why restored is false
};

// trace holds line_reset, cancel_en, b0 to b2 and r0; edges holds tap0 and tap8 (ref and fb at
// the pfd). The line counts as having lost the clock in band 7 when fb kept at most a quarter of
// ref's edges, since a line near its limit still passes a pulse now and then.
Figures read(const meas::Waveform& trace, const meas::Waveform& edges, double vdd, double flags_from,
             int edges_needed);

}  // namespace recovery
