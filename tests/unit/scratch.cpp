// Removes the test process's folder when its run of test cases ends
#include "scratch.hpp"

#include <catch2/reporters/catch_reporter_event_listener.hpp>
#include <catch2/reporters/catch_reporter_registrars.hpp>

#include <cstdlib>
#include <iostream>
#include <system_error>

namespace {

// Catch2 ends the run on a failed assertion as on a pass, and on a fatal signal it ends the run
// before the process dies, so the folder goes in every case but SIGKILL. SHIFTLENS_KEEP_TEST_FOLDERS
// keeps it for a look at a failure.
class RemoveProcessFolder : public Catch::EventListenerBase {
public:
    using Catch::EventListenerBase::EventListenerBase;

    void testRunEnded(const Catch::TestRunStats&) override {
        std::error_code problem;
        const auto folder = shiftlens::testing::process_folder(problem);
        if (problem || !std::filesystem::exists(folder, problem)) return;
        if (const char* keep = std::getenv("SHIFTLENS_KEEP_TEST_FOLDERS"); keep && *keep) {
            std::cerr << "test folders kept in " << folder.string() << "\n";
            return;
        }
        std::filesystem::remove_all(folder, problem);
        if (problem) std::cerr << "cannot remove the test folder " << folder.string() << ": " << problem.message() << "\n";
    }
};

}  // namespace

CATCH_REGISTER_LISTENER(RemoveProcessFolder)
