#pragma once

namespace herzlock {

// Tri-state detector. A reference edge sets up and a feedback edge sets dn, and once both are
// set a reset clears both pfd_reset later. An edge inside the reset is lost, and hold keeps both clear.
// Each reset carries a token, so that one made stale by hold clears nothing.
class PhaseDetector {
public:
    // Returns true when the edge sets the second flip-flop: the caller schedules reset_done.
    bool ref_edge();
    bool fb_edge();
    void reset_done(long token);
    void set_hold(bool hold);

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    long token() const { return token_; }

private:
    bool edge(bool& own);

    bool up_ = false, dn_ = false;
    bool resetting_ = false;
    bool hold_ = false;
    long token_ = 0;
};

}  // namespace herzlock
