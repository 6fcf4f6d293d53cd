#pragma once

#include "spice/runfolder.h"

namespace amtis {

// an exclusive flock on HASH.lock beside a run folder, held while one session prepares, runs and writes it;
// a second run of the same folder fails at once instead of waiting
class RunLock {
public:
    explicit RunLock(const RunFolder &folder);
    ~RunLock();
    RunLock(const RunLock &) = delete;
    RunLock &operator=(const RunLock &) = delete;

private:
    int descriptor_ = -1;
};

}  // namespace amtis
