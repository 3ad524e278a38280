// SHA-256 and cache keys
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct CacheKeyError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::filesystem::path& file);  // CacheKeyError when unreadable

// Files that a deck and its .spiceinit pull in: .include and .lib lines, followed through every
// nested file (all sections, so the set is never smaller than what ngspice opens), and osdi lines.
// A file named by the deck or the .spiceinit must exist; a nested name that resolves nowhere is
// recorded as missing, so its later appearance changes the key.
struct IncludeSet {
    std::vector<std::filesystem::path> files;  // in discovery order, each once
    std::vector<std::string> missing;          // nested names that resolved nowhere
};
IncludeSet included_files(const std::string& deck, const std::string& spiceinit,
                          const std::filesystem::path& deck_dir);

// Hashes files once per process
class FileHasher {
public:
    const std::string& hash(const std::filesystem::path& file);

private:
    std::map<std::string, std::string> memo_;
};

// SHA-256 over the deck text, the .spiceinit text, the simulator's version string and the contents
// of every included file
std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& version,
                      FileHasher& hasher, const std::filesystem::path& deck_dir = ".");

}  // namespace shiftlens
