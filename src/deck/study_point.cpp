#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void study_point(Session& session) {
    Steps& steps = session.steps;
    for (const StudyStep& point : session.setup.study_steps) {
        const std::string arc = "s" + point.arc;
        const std::string edge = point.rise ? "rise" : "fall";
        const std::string title = fmt::format("study point {} of the {} arcs, output {}", point.index, point.arc, edge);
        auto measure = [&](int c, bool out_rise, double start, double end) {
            if (out_rise != point.rise) return;
            const std::string t = tag(c);
            std::vector<std::string> keys;
            auto key = [&](const char* quantity) {
                keys.push_back(table_key(c, arc, edge, quantity, point.index, 0));
                return keys.back();
            };
            if (point.arc == "enable") {
                session.measure_z_at(key("zstart"), t, start);
                measure_enable_delay(session, key("delay"), c, out_rise);
            } else {
                measure_data_delay(session, key("delay"), c, out_rise);
            }
            session.measure_z_at(key("zend"), t, end - 1e-12);
            session.measure_slew(key("slew"), t, out_rise);
            session.measure_transition(key("trans"), t, out_rise);
            for (const auto& k : keys) {
                steps.print(k);
                session.need(c, k);
            }
        };
        if (point.arc == "data")
            data_step(session, title, point.slew, point.loads, measure);
        else
            enable_step(session, title, point.rise, point.slew, point.loads, measure);
    }
}

}  // namespace uxtri::deck
