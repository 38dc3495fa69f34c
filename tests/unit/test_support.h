// Shared test helpers
#pragma once

#include "util/error.h"

#include <gtest/gtest.h>

#include <functional>
#include <string>

namespace gupi::testing {

// Run the action and return the gupi::Error message, failing the test when nothing is thrown.
inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no gupi::Error was thrown";
    return "";
}

}  // namespace gupi::testing
