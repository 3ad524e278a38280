// SHA-256 and cache keys
#include "pool/hash.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

std::string to_hex(const unsigned char* bytes, unsigned length) {
    static const char* digits = "0123456789abcdef";
    std::string out;
    out.reserve(length * 2);
    for (unsigned i = 0; i < length; ++i) {
        out.push_back(digits[bytes[i] >> 4]);
        out.push_back(digits[bytes[i] & 15]);
    }
    return out;
}

class Digest {
public:
    Digest() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw CacheKeyError("SHA-256 is not available from OpenSSL");
    }
    void update(const char* data, size_t size) { EVP_DigestUpdate(context_.get(), data, size); }
    void update(const std::string& text) { update(text.data(), text.size()); }
    std::string hex() {
        unsigned char bytes[EVP_MAX_MD_SIZE];
        unsigned length = 0;
        EVP_DigestFinal_ex(context_.get(), bytes, &length);
        return to_hex(bytes, length);
    }

private:
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string unquote(std::string token) {
    if (token.size() >= 2 && (token.front() == '"' || token.front() == '\'') && token.back() == token.front())
        return token.substr(1, token.size() - 2);
    return token;
}

// Names of the files a SPICE text includes
std::vector<std::string> spice_includes(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name, section;
        if (!(words >> keyword)) continue;
        keyword = lower(keyword);
        if (keyword == ".include" || keyword == ".inc") {
            if (words >> name) names.push_back(unquote(name));
        } else if (keyword == ".lib") {
            // a lone name opens a section, a name and a section pull a file in
            if ((words >> name) && (words >> section)) names.push_back(unquote(name));
        }
    }
    return names;
}

std::vector<std::string> osdi_files(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        if ((words >> keyword) && (lower(keyword) == "osdi" || lower(keyword) == "pre_osdi") && (words >> name))
            names.push_back(unquote(name));
    }
    return names;
}

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw CacheKeyError("cannot read " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

std::string sha256_hex(const std::string& data) {
    Digest digest;
    digest.update(data);
    return digest.hex();
}

std::string sha256_file(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw CacheKeyError("cannot read " + file.string() + " to hash it");
    Digest digest;
    char buffer[1 << 16];
    while (in) {
        in.read(buffer, sizeof buffer);
        digest.update(buffer, static_cast<size_t>(in.gcount()));
    }
    return digest.hex();
}

const std::string& FileHasher::hash(const fs::path& file) {
    std::string name = file.lexically_normal().string();
    auto found = memo_.find(name);
    if (found != memo_.end()) return found->second;
    return memo_.emplace(name, sha256_file(file)).first->second;
}

IncludeSet included_files(const std::string& deck, const std::string& spiceinit, const fs::path& deck_dir) {
    IncludeSet set;
    std::set<std::string> seen;
    std::vector<fs::path> pending;

    // take the deck's and the .spiceinit's own files, which must exist
    auto top = [&](const std::string& name, const char* where) {
        fs::path path = fs::path(name).is_absolute() ? fs::path(name) : deck_dir / name;
        path = path.lexically_normal();
        if (!fs::is_regular_file(path))
            throw CacheKeyError(std::string("the ") + where + " names " + name + ", which is not a file (looked at " +
                                path.string() + ")");
        if (seen.insert(path.string()).second) {
            set.files.push_back(path);
            pending.push_back(path);
        }
    };
    for (const auto& name : spice_includes(deck)) top(name, "deck");
    for (const auto& name : osdi_files(spiceinit)) top(name, ".spiceinit");
    for (const auto& name : osdi_files(deck)) top(name, "deck");

    // follow nested files relative to the file that names them
    while (!pending.empty()) {
        fs::path file = pending.back();
        pending.pop_back();
        if (file.extension() == ".osdi") continue;
        for (const auto& name : spice_includes(read_text(file))) {
            fs::path path = fs::path(name).is_absolute() ? fs::path(name) : file.parent_path() / name;
            path = path.lexically_normal();
            if (!fs::is_regular_file(path)) {
                if (std::find(set.missing.begin(), set.missing.end(), path.string()) == set.missing.end())
                    set.missing.push_back(path.string());
                continue;
            }
            if (seen.insert(path.string()).second) {
                set.files.push_back(path);
                pending.push_back(path);
            }
        }
    }
    return set;
}

std::string cache_key(const std::string& deck, const std::string& spiceinit, const std::string& version,
                      FileHasher& hasher, const fs::path& deck_dir) {
    IncludeSet set = included_files(deck, spiceinit, deck_dir);
    std::vector<fs::path> files = set.files;
    std::sort(files.begin(), files.end());
    std::vector<std::string> missing = set.missing;
    std::sort(missing.begin(), missing.end());

    Digest digest;
    auto field = [&](const std::string& label, const std::string& text) {
        digest.update(label + " " + std::to_string(text.size()) + "\n");
        digest.update(text);
        digest.update("\n");
    };
    field("deck", deck);
    field("spiceinit", spiceinit);
    field("ngspice", version);
    for (const auto& file : files) field("file " + file.string(), hasher.hash(file));
    for (const auto& name : missing) field("missing", name);
    return digest.hex();
}

}  // namespace shiftlens
