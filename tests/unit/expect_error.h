#pragma once

#include "common/model.h"

#include <gtest/gtest.h>

#include <functional>
#include <string>

// the action throws an amtis::Error of that name whose text holds part
inline void expect_error(const std::function<void()> &action, const std::string &name, const std::string &part = "")
{
    try {
        action();
        FAIL() << "no amtis::Error thrown";
    } catch (const amtis::Error &error) {
        EXPECT_EQ(error.name(), name) << error.what();
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}
