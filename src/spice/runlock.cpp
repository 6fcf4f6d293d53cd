#include "spice/runlock.h"

#include "common/model.h"

#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

namespace amtis {

RunLock::RunLock(const RunFolder &folder)
{
    make_dirs(folder.path.substr(0, folder.path.find_last_of('/')));

    // close on exec, so that an ngspice left running does not hold the folder
    const std::string path = folder.path + ".lock";
    descriptor_ = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor_ < 0)
        throw Error("RunFolder", "cannot open " + path + ": " + std::strerror(errno));
    if (flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
        const int error = errno;
        ::close(descriptor_);
        descriptor_ = -1;
        if (error == EWOULDBLOCK)
            throw Error("RunFolderLocked", folder.path + " is held by another run of the same stage and cell");
        throw Error("RunFolder", "cannot lock " + path + ": " + std::strerror(error));
    }
}

RunLock::~RunLock()
{
    if (descriptor_ >= 0)
        ::close(descriptor_);
}

}  // namespace amtis
