// Reading the wire room's TOML files
#pragma once

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <cmath>
#include <filesystem>
#include <set>
#include <string>

namespace shiftlens {

// Reads keys of one file, and throws Error naming the file, the place in it and the key
template <class Error>
class FileReader {
public:
    explicit FileReader(std::filesystem::path file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const std::string& where, const std::string& message) const {
        throw Error(fmt::format("{}: {}: {}", file_.string(), where, message));
    }

    void only_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) const {
        for (const auto& [key, node] : table)
            if (known.count(std::string(key.str())) == 0) fail(where, fmt::format("unknown key '{}'", key.str()));
    }

    std::string string(const toml::table& table, const std::string& key, const std::string& where) const {
        const auto node = table[key];
        if (!node) fail(where, fmt::format("missing key '{}'", key));
        if (!node.is_string()) fail(where, fmt::format("key '{}' must be a string", key));
        return *node.value<std::string>();
    }

    double number(const toml::table& table, const std::string& key, const std::string& where) const {
        const auto node = table[key];
        if (!node) fail(where, fmt::format("missing key '{}'", key));
        if (!node.is_number()) fail(where, fmt::format("key '{}' must be a number", key));
        const double value = *node.value<double>();
        if (!std::isfinite(value)) fail(where, fmt::format("key '{}' must be finite", key));
        return value;
    }

    double positive(const toml::table& table, const std::string& key, const std::string& where) const {
        const double value = number(table, key, where);
        if (!(value > 0)) fail(where, fmt::format("key '{}' must be positive, not {}", key, value));
        return value;
    }

    // Parses the whole file, or throws Error with the line and column of the first fault
    static toml::table parse(const std::filesystem::path& file) {
        try {
            return toml::parse_file(file.string());
        } catch (const toml::parse_error& error) {
            throw Error(fmt::format("{}:{}:{}: {}", file.string(), error.source().begin.line, error.source().begin.column,
                                    error.description()));
        }
    }

private:
    std::filesystem::path file_;
};

}  // namespace shiftlens
