// The message of a call that must fail
#pragma once

#include <catch2/catch_test_macros.hpp>

#include <string>

namespace shiftlens::testing {

// The what() of the Error that the call throws; a failed test when it returns
template <typename Error, typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    FAIL("the call returned instead of failing");
    return "";
}

}  // namespace shiftlens::testing
