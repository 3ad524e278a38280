// The one folder of a test process under the system's temporary folder
#pragma once

#include <filesystem>
#include <string>
#include <system_error>
#include <unistd.h>

namespace shiftlens::testing {

// Every folder that a test makes lies in this one, named by the process's ID. The listener in
// scratch.cpp removes it when the process's run of test cases ends, passed, failed or crashed.
inline std::filesystem::path process_folder() {
    return std::filesystem::temp_directory_path() / ("shift-lens-tests-" + std::to_string(getpid()));
}

// The same, or an empty path and the problem when there is no temporary folder
inline std::filesystem::path process_folder(std::error_code& problem) {
    const auto temporary = std::filesystem::temp_directory_path(problem);
    if (problem) return {};
    return temporary / ("shift-lens-tests-" + std::to_string(getpid()));
}

// An empty folder of this test process
inline std::filesystem::path scratch_folder(const std::string& group, const std::string& name) {
    std::filesystem::path folder = process_folder() / group / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace shiftlens::testing
