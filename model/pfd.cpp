#include "pfd.hpp"

namespace herzlock {

bool PhaseDetector::edge(bool& own) {
    if (hold_ || resetting_) return false;
    own = true;
    if (up_ && dn_) {
        resetting_ = true;
        ++token_;
        return true;
    }
    return false;
}

bool PhaseDetector::ref_edge() { return edge(up_); }

bool PhaseDetector::fb_edge() { return edge(dn_); }

void PhaseDetector::reset_done(long token) {
    if (token != token_ || !resetting_) return;
    up_ = dn_ = false;
    resetting_ = false;
}

void PhaseDetector::set_hold(bool hold) {
    hold_ = hold;
    if (hold) {
        up_ = dn_ = false;
        resetting_ = false;
        ++token_;
    }
}

}  // namespace herzlock
